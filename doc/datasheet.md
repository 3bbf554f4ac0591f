# dsmod datasheet

dsmod is a third-order, double-sampled, switched-capacitor delta-sigma modulator on IHP SG13G2 for the analog
front end of a microcontroller. It takes a 10 MHz clock, samples on both phases and delivers 20 MS/s of 5-level
codes, two per clock period. Over a 312.5 kHz band (OSR 32) it is designed for 62 dB SNDR at -3 dBFS. Its noise
transfer function is (1 - z^-1)^2 (1 + z^-1). The zero at fs/2 leaves almost no quantization noise near fs/2, so a
gain difference between the two sampling paths has little to fold into the band, and 0.5% of path mismatch costs a
fraction of a dB. The input is fed forward to the quantizer, so the signal transfer function is 1 and the
integrators carry only shaped quantization error.

You supply the clock, the references (vrefp, vrefn, vcm) and a 10 uA bias current. A decimation filter, which is
not part of this IP, turns the codes into samples at the band's rate.

## Design

| Block | Function |
|---|---|
| integrator1 | Two sampling paths of 4 + 4 cap_cmim units of 0.1 pF (0.4 pF a side a path), shared by the input and the 4-unit DAC; CI1 = 0.4 pF; two-stage Miller OTA (ota1) with a PMOS input pair at vcmlo and switched-capacitor CMFB. Drawn in common centroid and extracted |
| integrator2 | 0.1 pF paths and CI2, ota2 at half ota1's current |
| nyquist_section | integrator2 with path B crossed and read straight in summer set A and crossed in set B: the fs/2 zero |
| summer | Two passive sets of 4 x 50 fF a side (set A samples at the end of p1, set B at the end of p2), held gain 0.21, each set reset to vcm while the other tracks |
| quantizer | One bank of four offset-stored comparators on each summer set: a resistor-loaded preamplifier with its tail on vbn, zeroed on its input capacitors while its set resets, then a StrongARM latch. The threshold lines step between ladder taps, so each threshold is subtracted on capacitors. Decision latches hold the code until the other bank decides |
| ladder | rppd string with taps at 0.2 and 0.6 of g = 0.2024, cut to the comparators' trip points |
| clockgen, dac_driver | sg13g2_stdcell gates: non-overlapping phases with bottom-plate copies, latch clock; DAC switch controls with a break-before-make interlock. Placed and routed with OpenROAD |
| output logic | Thermometer to binary, y_a and y_b registered on rising clk, on its own supply pin vddo |
| bias | Mirrors of the 10 uA input, vcmlo at 0.23 vdd |

The decisions follow each other every half period. At the end of p1 (clk high), path A of every integrator has
sampled and summer set A holds the quantizer input; the comparators latch in the gap after p1 falls, and path A
integrates X - Y while p2 is high. Path B does the same half a period later.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, core |
| vddo | supply | 1.08 to 1.32 V, output registers |
| inp, inn | input | Common mode vcm, full scale 0.8 V differential peak (FS) |
| vrefp, vrefn | input | 1.0 V and 0.2 V, each through at most 5 Ohm |
| vcm | input | 0.6 V |
| ibias | input | 10 uA into the pin |
| clk | input | 10 MHz, 50% duty, edges of 0.2 ns. p1 is high while clk is high |
| rst_n | input | Low clears the three integrators and the output registers while the phases run |
| t[3:0] | output | Thermometer code of the last decision: set A's from just after clk falls until just after clk rises, set B's for the other half |
| y_a[2:0], y_b[2:0] | output | Binary codes 0 to 4 of the two samples of one clock period, y_a the earlier, registered on rising clk |

A code c stands for (c - 2) / 2 of full scale, so 0 to 4 read -1, -0.5, 0, +0.5 and +1 FS.

## Timing

| Interval | ss_cold | ff_cold | Source |
|---|---|---|---|
| p1 falling to p2 rising (gap) | 2.57 ns | 1.26 ns | clockgen bench, routed logic |
| p1 falling to p1d falling (bottom-plate delay) | 0.42 ns | 0.18 ns | clockgen bench, routed logic |
| Integration window (p2d rising to p2 falling) | 46.95 ns | 48.55 ns | clockgen bench, routed logic |
| First integrator settling to 0.1% of a full-scale step | 28.93 ns | 17.08 ns | settle1, extracted (31.36 ns at ss_hot) |

The clockgen figures come from `signoff sim signoff/dsmod.toml clockgen` outside CI on the routed netlists, at
ss_cold on commit 267fc6c and at ff_cold on the routed logic before the DAC driver's inverters were enlarged, which
touches no phase path. The settling figures are from the sign-off run named below. The A register's margin against
the B decision, from the sampling edge to the next change of t, is 0.60 ns at ff_cold (outputs bench).

The two samples of a clock period are set A's decision, taken in the gap after clk falls, and set B's, taken in the
gap after clk rises at the end of the period. The output registers take set A's decision on that rising edge and
set B's on the falling edge after it, and present both as y_a and y_b on the next rising edge, so they add one clock
period of latency after the period ends. After rst_n rises, the code is valid 4 samples after release.

## Quantizer

Each summer set drives its own bank of four offset-stored comparators. The preamplifier of each comparator is
closed on itself while its set resets to vcm, so its input capacitors store its offset; the threshold lines then
step between ladder taps, and the latch decides in the gap after the phase ends. The figures below are the
quantizer bench's nominal run at each corner inside the model bench of the sign-off run on commit 82c86f1
(schematic, no mismatch). The threshold search ends within about 2 mV referred to V of each threshold, so its
figures of 2.0 and 6.0 mV carry that uncertainty.

| Quantizer, no mismatch | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Held gain, sets A and B | 0.2168, 0.2168 | 0.2111, 0.2112 | 0.2137, 0.2137 | 0.2176, 0.2176 |
| Worst threshold error referred to V, mV | 2.0 | 6.0 | 6.0 | 2.0 |
| Carry-over of the last sample (memory, memory_set) | -1e-7, -8e-8 | 2e-7, 4.5e-4 | -3e-7, 1.7e-5 | -6e-8, -3e-8 |
| Common mode of the summing nodes against the taps' middle, sets A and B, mV | +3.9, -2.3 | +23.5, +17.7 | +24.0, +18.0 | -14.6, -18.7 |
| Decision delay, ns | 0.82 | 2.10 | 1.45 | 0.56 |
| Supply, uW | 59.0 | 43.8 | 47.7 | 73.0 |
| Code errors | 0 | 0 | 0 | 0 |

With mismatch, the worst threshold error of each of the 8 samples at tt is 26.2 to 82.8 mV referred to V, rms
22.7 mV over the 64 thresholds (quantizer bench, schematic, row quantizer_thresholds of the same run), over the
project's own bound of 15 mV and inside the architecture's budget of 30 mV σ. The model's comparator offset deck
gives a random part of 19.2 mV σ at tt, 15.4 mV at ss_cold and 18.1 mV at ff_cold over its 20 draws (same run,
model). The comparator bench (preamplifier alone, schematic, run outside CI on commit 1379762) gives a tail
current of 5.15 uA, an output common mode of 0.899 V and a gain of 4.49 at tt; 4.22 uA, 0.811 V and 5.40 at
ss_cold; 5.79 uA, 1.018 V and 5.24 at ff_cold. The outputs bench at tt took 573.8 s of analysis with this quantizer
against 590.7 s with the previous one (schematic quantizer, runs outside CI), so it adds no CPU that those runs can
show.

## Electrical characteristics

Every figure below is from the sign-off run (`.ci/run` on commit b444172, started at 22:05 on 2026-12-25), the
first with the block runs shared at each corner, unless it names another. In that run some simulations of four rows
stopped with time step too small, so those rows have no figure there and are open (Open items). The
source column says what was simulated: "extracted" means that the bench simulated the extracted ota1 and integrator1
with the other blocks as schematics with estimated wire loads, "routed" that the logic was the routed netlist with
its extracted wire loads, and "model" that the figure is the model's, with parameters from block simulations at the
same corner in the same run. The dc and sine records carry no mismatch. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C), with the passives moved with the transistors.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| ota1_gain | at least 50 dB | 59.57 | 59.55 | 57.58 | 61.53 | extracted, loop1, lower of both phases |
| ota1_pm | at least 60 deg | 70.45 | 67.32 | 69.24 | 70.20 | extracted, loop1, lower of both phases |
| ota2_pm | at least 60 deg | 79.77 | 78.48 | 78.92 | 80.96 | schematic, loop2 |
| ota3_pm | at least 60 deg | 83.94 | 78.63 | 82.03 | 85.08 | schematic, loop3 |
| int1_settle | at most 40 ns | 23.61 | 29.81 | 32.51 | 18.23 | extracted, settle1 |
| int1_paths | at most 0.5% | 0.0385 to 0.0803 over 8 samples | | | | extracted, paths |
| dc_function, -0.45 FS | at most 1% FS | 0.125 | stopped at every step (open) | 0 | 0.125 | extracted, dc |
| dc_function, +0.3 FS | at most 1% FS | 0.125 | 0 (after one restart) | 0 | 0.125 (after one restart) | extracted, dc |
| model_agree, -0.45 FS | at most 1% FS | 0.125 | no transistor figure (open) | 0 | 0.125 | model against extracted, dc |
| model_agree, +0.3 FS | at most 1% FS | 0.125 | 0 | 0 | 0.125 | model against extracted, dc |
| tran_sndr | at least 62 dB | stopped at 4.65 us (open) | | | | extracted, sine |
| power (core) | at most 2.2 mW | stopped with the sine record (open) | | | | extracted, sine |
| sndr, median of 20 draws | at least 62 dB | 65.73 | 66.04 | 65.62 | 65.86 | model, comparator thresholds included |
| sndr, lowest of 20 draws | | 62.73 | 64.08 | 62.80 | 63.47 | model, comparator thresholds included |
| sndr_stretch (stretch) | at least 66 dB | 65.73 | 66.04 | 65.62 | 65.86 | model |
| mismatch_loss | at most 3 dB | 0.03 | 0.02 | -0.22 | 0.10 | model |
| comparator threshold σ, mV | | 19.23 | 15.42 | 20.60 | 18.11 | model's comparator offset deck, 20 draws |
| maximum stable input, dBFS | | -0.5 | -1.0 | -1.0 | -0.5 | model |
| cap_ratio (stretch) | at most 0.1% | 0.00003 | 0.00003 | 0.00003 | 0.00003 | extracted, capratio (printed by the bench; signoff notes the stretch row as not measured, because the same figure at every corner shows that no corner bears on it) |
| fs2_wiring (own) | at most 0.2 | 0.0072 | | | | schematic, impulse |
| reset_release_cm (own) | at most 50 mV | | 8.8, 10.4, 12.3 (releases at 450, 475, 525 ns) | | | extracted, reset |
| quantizer_thresholds (own) | at most 15 mV | 26.2 to 82.7 over 8 samples (open) | | | | schematic, quantizer |
| output_codes (own) | 0 | 0 | 0 | 0 | 0 | extracted, routed logic, outputs |
| output race margin, ns | | 1.11 | 1.82 | 1.82 | 0.71 | extracted, routed logic, outputs |
| output registers power, uW | | 7.35 | 5.62 | 6.13 | 9.41 | routed logic, outputs |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | | | Icarus, logic |
| logic_setup, logic_hold | at least 0 ns | +0.089, +0.066 (slow and fast Liberty, 5% derate) | | | | routed, flow |
| logic_route | 0 | 0 violations | | | | routed, flow |

## Power

| Part | Power at tt, 1.2 V, 27 C | Source |
|---|---|---|
| Core: vdd, vrefp, vrefn, vcm and ibias, clock generator included, previous triode comparator | 0.846 mW | sine bench, -3 dBFS, extracted first integrator, run on commit f0a2392 |
| Added by the offset-stored comparators | about 0.052 mW | quantizer bench supply, its delay probe included: 59.0 uW (run on commit 82c86f1) against 7.1 uW with the previous comparator (commit fc8e2e8), schematic |
| Output registers (vddo) | 7.35 uW | outputs bench, extracted first integrator, routed logic, run on commit 64cfc78 |
| Total, estimated | about 0.905 mW | against 2.2 mW in the specification |

The sine records of the runs on commits 82c86f1, 64cfc78 and b444172 stopped, so the core's power with the offset-stored
comparators is the sum above and not a simulated figure. The quantizer bench draws 43.8 uW at ss_cold, 47.7 uW at
ss_hot and 73.0 uW at ff_cold (run on commit 82c86f1). The output registers draw 9.41 uW at ff_cold and 5.62 uW at
ss_cold (outputs bench, run on commit 64cfc78).

## Maximum stable input

![SNDR against input level](sndr_level.png)

The model bench sweeps a -60 to +1 dBFS sine over four mismatch draws at every corner, with every state clipped at
0.3 V a side. The SNDR peaks near -3 dBFS and stays within 6 dB of its peak up to the maximum stable input, above
which the loop overloads and the SNDR collapses. With the comparators' thresholds in the model that is -0.5 dBFS
at tt and ff_cold and -1.0 dBFS at ss_cold and ss_hot (sign-off run on commit b444172, model). The plot above is
the model at ss_cold
from the run on 82c86f1. Keep the input at or under -1 dBFS (-3 dBFS is 0.57 V differential peak, -1 dBFS
0.71 V). After an overload of up to +3 dBFS that drops to
-6 dBFS, the ideal loop shows no quantizer overload after a few hundred samples (`tools/stable_input.py`, model).

The DC transfer below is the model's mean code over 400 samples against a DC input, with the circuit's errors and the
comparators' systematic thresholds at ss_cold, without noise, and the six transistor records of the dc bench that ran through (tt,
ss_hot and ff_cold), from the sign-off run on commit 82c86f1; its two ss_cold records stopped.

![DC transfer](dc_transfer.png)

## Main curves

![Output spectrum at -3 dBFS](sine_spectrum.png)

The spectrum is the sine deck's 1024-sample record at tt on transistors, with the first integrator extracted and the
logic routed, from the sign-off run on commit f0a2392 with the previous triode comparator, because the records of
the runs on commits 82c86f1, 64cfc78 and b444172 stopped at 29.95, 4.65 and 4.65 us. Its SNDR (63.43 dB) is one draw of a short record: the model bench
read the same estimator over 200 start states of the model at tt with a median of 66.28 dB and a standard deviation
of 2.11 dB in that run (66.39 and 1.92 dB with the comparators' thresholds in the run on 82c86f1, 66.12 and 2.06 dB in the run on
b444172), so read the transistor figure as about ±2 dB around the modulator's real figure, and this one as a low draw. The
margins of the SNDR rows come from the model's 65536-sample records.

![ota1 loop gain](ota1_loop.png)

ota1's differential loop gain in the integration-phase network of loop1 with p1 high, at tt, extracted (`signoff sim`
on commit caba993). With p2 high its margin differs by under 0.1 degree (77.27 and 77.21 degrees).

![First integrator settling](integrator1_settling.png)

The first integrator's output during settle1's full-scale steps at ss_hot, the slowest corner, extracted and loaded
by integrator2, the summer and the wiring (sign-off run on commit 64cfc78).

![integrator1 with ota1, drawn](integrator1_layout.png)

The drawn first integrator: the 16 sampling units and 8 CI1 units in a common-centroid array inside a ring of
dummies, the switches in the strip between the rows, and ota1 to the right (`make layout`, `tools/plot_layout.py`).

## What was not simulated

- ngspice has no periodic noise analysis and its devices are silent in transient. The OTA noise in the model is an
  estimate: the closed-loop output noise of each OTA in its integration-phase network from `.noise`, integrated from
  1 kHz to 10 GHz and added as white noise to each sample. kT/C is computed from the simulated unit capacitor.
- A long spectrum on transistors. The transistor record is 1024 samples at the typical corner; the margins of the
  SNDR rows come from the model's 65536-sample records.
- Comparator offsets on transistors in the loop. The dc and sine records carry no mismatch. The model carries each
  comparator's threshold from the quantizer bench and the comparator offset deck, drawn anew for each of its 20
  draws.
- Noise of the comparators. Zeroing kT/C on the comparators' input capacitors adds about 4 to 5 mV rms referred to V
  by estimate, which no bench simulates.
- Mismatch in the whole modulator. Mismatch is simulated in the first integrator's paths and in the quantizer.

## Open items

The IP is not signed off. These items are open, each with its reason in `signoff/pending`:

- Comparator thresholds. The offset-stored comparators put the worst threshold error referred to V at 26.2 to
  82.7 mV over the quantizer bench's 8 mismatch samples at tt (rms 22.7 mV over 64 thresholds; schematic, sign-off
  run on commit b444172), inside the architecture's budget of 30 mV σ but over the project's own row of
  15 mV. The model's SNDR figures above include each draw's thresholds. The analysis and the attempts are in
  `signoff/pending` and the design notes.
- Simulations that stop. In the sign-off run on commit b444172 the ss_cold dc record at -0.45 FS stopped at all
  three maximum steps of the restart rule and the sine record at 4.65 us, each with time step too small on or just
  after a clock edge. dc_function, model_agree, tran_sndr and power lack those figures. The other seven dc records
  meet both dc rows, those at ss_cold and ff_cold and +0.3 FS after one restart. Until the stops are mended (design
  notes, Time-step stops with the offset-stored comparators), the transistor SNDR and the core power with these
  comparators are not simulated.
- The quantizer is not drawn, and the review of the chosen quantizer left six tests not built (metastability near
  a threshold at ss_cold, latch timing, the budget split by runs, the common mode moved, the offset deck through a
  shared summing node with a noise estimate, and phase skew).
- int1_settle is met, but settle1 also simulates the summer, clockgen and dac_driver, which are not drawn into the
  first integrator's configuration, so signoff holds the row to the schematic. A first drawing of the summer
  extracts at about eight times the estimated wiring on its summing nodes, and its held gain falls 27% under the
  ladder's ratio in one quantizer sample at tt (design notes), so the summer and the ladder taps must be cut again
  before the quantizer figures hold for a drawn modulator.
