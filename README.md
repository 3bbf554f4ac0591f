# dsmod: double-sampled delta-sigma modulator on IHP SG13G2

dsmod is a third-order, double-sampled, switched-capacitor delta-sigma modulator for the analog front end of a
microcontroller. It runs from a 10 MHz clock and samples on both phases, so it produces 20 MS/s of 5-level codes,
and it is meant to reach 62 dB SNDR over a 312.5 kHz band (OSR 32). The noise transfer function is
(1 - z^-1)^2 (1 + z^-1). Its zero at fs/2 leaves almost no quantization noise near fs/2, so a mismatch between
the two sampling paths has little to fold into the band. The input is fed forward to the quantizer, so the signal
transfer function is 1. The circuit uses sg13_lv devices only, and the kit's cap_cmim and rppd.

The whole modulator is on transistors and runs at four corners. Its first integrator (ota1, both sampling paths,
CI1 and the switches) is drawn with the kit's PCells and extracted, and every bench of the modulator simulates that
extraction. ota2 and bias are drawn too. The first integrator's configuration checks them and simulates their
extraction, while the modulator's benches still simulate their schematics. The clock generator, the DAC driver and the output registers are placed and routed with OpenROAD, and the
decks simulate the routed netlists with their wire loads. A Python model of errors and noise takes its parameters
from block simulations at each corner and carries the long records. The modulator is not signed off: the rows still
open are listed in `signoff/pending`, each with its reason, and the [datasheet](doc/datasheet.md) gives every figure
with the run that made it.

## Block diagram

```
inp,inn --+--> integrator1 --x1--> integrator2 --x2--> nyquist_section --w3--+
          |    (ota1, paths A/B,   (ota2)              (ota2, path B crossed) |
          |     4-unit DAC each)                                              |
          +---------------------> summer (sets A, B: X + x1 + x2 - x3) <------+
                                        | sap, san (set A), sbp, sbn (set B)
   ladder --taps--> thresholds --> 2 banks of 4 comparators --> decision --t[3:0]--> dac_driver --> DAC switches
                                                                                +--> output logic --> y_a, y_b
clk, rst_n --> clockgen (sg13g2 cells) --> p1, p2, p1d, p2d and complements, latch, rst
ibias --> bias --> vbp, vbn, vcmlo
```

| Block | File | Contents |
|---|---|---|
| ota1, ota2 | `cells/ota1.spice`, `cells/ota2.spice`, `layout/ota.py`, `layout/ota1.py`, `layout/ota2.py` | Two-stage Miller OTA, PMOS input pair at vcmlo, double-sampled switched-capacitor CMFB; ota2 at half the current; both drawn |
| integrator1 | `cells/integrator1.spice`, `layout/integrator1.py` | Paths A and B of 4 + 4 units of 0.1 pF a side, shared by input sampling and the DAC; CI1 = 0.4 pF; differential reset; drawn around ota1 |
| integrator2 | `cells/integrator2.spice` | Cs2 = CI2 = 0.1 pF, bottom plates to vcm while integrating |
| nyquist_section | `cells/nyquist_section.spice` | integrator2 with path B crossed, the fs/2 zero |
| quantizer | `cells/quantizer.spice` | Summer, ladder, threshold lines, one bank of four comparators on each summer set, decision latches |
| summer | `cells/summer.spice` | Two passive sets of 4 x 50 fF a side, each with its own output pair, reset to vcm while the other set tracks; w3 straight in set A and crossed in set B |
| comparator | `cells/comparator.spice` | Offset-stored comparator: a resistor-loaded preamplifier zeroed on its input capacitors, its tail on vbn, then a StrongARM latch |
| thresholds | `cells/thresholds.spice` | Threshold lines that step between a pair of taps at each phase, so the comparators subtract the threshold on their capacitors |
| decision | `cells/decision.spice` | Splits latch between the banks by clk and holds each code bit in a set-reset latch |
| ladder | `cells/ladder.spice` | rppd string from vrefp to vrefn with four taps at 0.2 and 0.6 of g = 0.2024, cut to the comparators' trip points |
| bias | `cells/bias.spice`, `layout/bias.py` | Mirrors of the 10 uA input, vcmlo at 0.23 vdd; drawn |
| clockgen, dac_driver | `rtl/clockgen.sv`, `rtl/dac_driver.sv` | SystemVerilog on sg13g2_stdcell cells, every cell kept; synthesised by Yosys into `build/logic/` and routed by `make flow` into `build/flow/` |
| output logic | `rtl/output_logic.sv` | Thermometer to binary, y_a and y_b registered on rising clk; routed by `make flow` |
| dsmod_core | `cells/dsmod_core.spice` | The loop with t[3:0] out, with an estimated wire load on every net that crosses it; the sine and dc benches simulate it |
| dsmod | `cells/dsmod.spice` | dsmod_core and the output logic on its own supply pin, vddo |
| model | `model/` | Difference equations with the circuit's errors, and the model bench |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, core |
| vddo | supply | 1.08 to 1.32 V, output registers |
| inp, inn | input | Common mode vcm, full scale 0.8 V differential peak |
| vrefp, vrefn | input | 1.0 V and 0.2 V |
| vcm | input | 0.6 V |
| ibias | input | 10 uA into the pin |
| clk | input | 10 MHz, 50% duty. p1 is high while clk is high |
| rst_n | input | Low clears the three integrators and the output registers while the phases run; the code is valid 4 samples after release |
| t[3:0] | output | Thermometer code of the last decision. The decision on set A is taken as clk falls and holds until clk rises, the decision on set B the other way round |
| y_a[2:0], y_b[2:0] | output | Binary codes 0 to 4 of the two samples of one clock period, y_a the earlier, registered on rising clk one period after the period ends |

Full scale (FS) is the DAC's outer level, 0.8 V differential. Codes are reported as a share of FS, so code 0 to 4
reads -1, -0.5, 0, +0.5 and +1.

## Timing

Each half period of 50 ns is one sample. At the end of p1, path A of every integrator has sampled and summer set A
holds V[n]. The comparators latch in the gap after p1 falls, and path A integrates X[n] - Y[n] while p2 is high.
Path B does the same half a period later.

## Layout

![integrator1 with ota1, drawn](doc/integrator1_layout.png)

`make layout` draws ota1, ota2, integrator1 and bias into `build/layout/` with KLayout and the kit's PCells
(`layout/ota1.py`, `layout/ota2.py` and `layout/bias.py` from the row generator `layout/ota.py`, and
`layout/integrator1.py`, all on the device helpers of `layout/draw.py`), and `tools/plot_layout.py` makes the picture above
from that GDS. The 16 sampling units and the 8 CI1 units form two rows of twelve inside a ring of 32 dummy units.
Each row reads
`ap bp cp cn bn an ap bp cp cn bn an` (path A, path B, CI1, then the side) and the lower row is its point
reflection, so every group of four units has its centroid at the centre of the array. The switches of each unit sit
beside it in the strip between the rows. ota1 is placed to the right, with its input pair in the order
`ABBAAB BAABBA` and every other pair mirrored about its centre line. The MIM capacitors sit between Metal5 and
TopMetal1, and the switch wiring stays on Metal1 to Metal4.

| Cell | Size | Area |
|---|---|---|
| ota1 | 89.1 x 137.9 um | 12,294 um2 |
| integrator1, ota1 included | | 52,595 um2 |
| ota2 | 89.3 x 134.9 um | 12,043 um2 |
| bias | 41.4 x 143.5 um | 5,939 um2 |

The areas are those of the sign-off run named under Results (extracted layout). ota1 carries a vss shield between
its switched CMFB capacitors and the phase trunks, and integrator1 runs each input bus between quiet buses, because
the clock wiring of the first drawing held x1's common mode 50 to 75 mV under vcm. Each CMFB set of ota1 and ota2
keeps to one side of the OTA, and its shared plate runs beside no output plate, so that the common-mode sense stays
balanced whichever set is across the outputs. Magic extracts capacitance only, and
signoff simulates that netlist wherever the cells are used. The design notes give the wiring figures, the checks
made while drawing, and the failures met on the way.

## Results

The sign-off run is `.ci/run` on commit b444172, in a fresh clone with an empty HOME, started at 22:05 on
2026-12-25, the first with the block runs shared at each corner. It took 84 minutes (5058 s, 509 CPU-minutes) on
eight cores and exited 0. `make test` passed. signoff/int1.toml ended SIGNOFF OPEN as before: DRC, LVS and extraction
pass on the four drawn cells (ota1, integrator1, ota2 and bias), the planted 2% unit is caught by LVS, and
int1_settle is open only because settle1 also simulates the summer, clockgen and dac_driver, which are not drawn
into that configuration. signoff/dsmod.toml ended SIGNOFF OPEN: its spec check met 16 of 21 items, four rows got no
figure from some of their runs because the simulation stopped with time step too small (below), and the faults
check caught all four planted faults. Every failed item is on the open list. The clone had no reference lock beside
it, so both configurations printed the lock check as not applicable. Every figure below is from that run unless it
names another.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| ota1_gain | at least 50 dB | 59.57 | 59.55 | 57.58 | 61.53 | extracted, loop1, lower of both phases |
| ota1_pm | at least 60 deg | 70.45 | 67.32 | 69.24 | 70.20 | extracted, loop1, lower of both phases |
| ota2_pm | at least 60 deg | 79.77 | 78.48 | 78.92 | 80.96 | schematic, loop2 |
| ota3_pm | at least 60 deg | 83.94 | 78.63 | 82.03 | 85.08 | schematic, loop3 |
| int1_settle | at most 40 ns | 23.61 | 29.81 | 32.51 | 18.23 | extracted, settle1 |
| int1_settle, first integrator's configuration | at most 40 ns | 23.65 | 29.63 | 32.55 | 18.12 | settle1 with ota2 and bias extracted too (open, see below) |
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

The open rows and the reason for each are in `signoff/pending`. In short: with the offset-stored comparators the
simulations stop with time step too small far more often than before. The ss_cold dc record at -0.45 FS stopped at
all three maximum steps of the restart rule, the ss_cold and ff_cold records at +0.3 FS ran through at their second
step, and the sine record stopped at 4.65 us, so those runs give no figure. The stops are the same as in the run on
commit 64cfc78, because neither the decks nor the netlists of those records changed. The last figures of the rows
that lost them are from earlier sign-off runs: with the previous triode comparator (commit f0a2392) tran_sndr
63.43 dB, core power 0.846 mW and every dc record at ss_cold within 0.125% FS. The stops fall on or just after a
clock edge, any change of the step sequence moves them, and at the last point before one the stack nodes inside the
dac_driver's standard cells stand 0.19 V over the supply and 0.18 V under ground (design notes, Time-step stops with
the offset-stored comparators). The model's comparator offset deck, which had stopped at ss_hot in draw 6, ran
through in this run, since its held gain now comes from the threshold search at a 200 ps step and any change of the
deck moves the stop. int1_settle is met with every drawn cell extracted but held to the schematic while settle1 uses
blocks that are not drawn into its configuration.

The reset row reads 8.8 to 12.3 mV since ota1's CMFB sets were split between its sides, against 21.0 to 23.2 mV
before. The design notes had traced part of that excess to the unbalanced wiring of the CMFB capacitors (Clock coupling
in the drawn first integrator).

The comparators are offset-stored: each zeroes its preamplifier on its input capacitors while its summer set
resets. Over the 8 mismatch samples at tt their worst threshold error referred to V is 26.2 to 82.7 mV, with an rms
of 22.7 mV over the 64 thresholds (quantizer bench, schematic, sign-off run on commit b444172; 26.2 to 82.8 mV with
the bench's earlier 50 ps step in the runs on commits 82c86f1 and 64cfc78). That is inside the architecture's budget of 30 mV σ, but not inside the project's
own row of 15 mV, which stays open with its analysis and its four attempts (design notes, Second
quantizer). The previous triode comparator reached 147 to 357 mV, and the active summer that was tried against the
chosen design 58.5 to 292.7 mV. The model's rows carry the thresholds: each of its 20 draws takes the systematic
thresholds of its corner from the quantizer bench and a random part from the comparator offset deck on the kit's
mismatch section, so the sndr and mismatch_loss rows above include them.

| Quantizer, no mismatch (model bench's block run of the quantizer bench, schematic) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Held gain | 0.2168 | 0.2111 | 0.2137 | 0.2176 |
| Worst threshold error referred to V, mV (search within about 2 mV) | 2.0 | 6.0 | 6.0 | 2.0 |
| Common mode of the summing nodes against the taps' middle, sets A and B, mV | +3.9, -2.3 | +23.5, +17.7 | +24.0, +18.0 | -14.6, -18.7 |
| Decision delay, ns | 0.82 | 2.10 | 1.45 | 0.56 |
| Quantizer bench supply, uW | 59.0 | 43.8 | 47.7 | 73.0 |

These are from the sign-off run on commit 82c86f1; the datasheet's Quantizer section adds the carry-over. Against
the previous triode comparator (7.1 uW on the same bench) the quantizer adds about 52 uW at tt. The outputs bench at
tt took 573.8 s of analysis with it against 590.7 s with the previous one (schematic quantizer, runs outside CI,
design notes, Second quantizer), so it adds no CPU that
those runs can show; it does make the long records stop more often (above).

![Output spectrum at -3 dBFS](doc/sine_spectrum.png)

The spectrum above is from the sine record of the sign-off run on commit f0a2392, with the previous triode
comparator, because the records of the runs on 82c86f1, 64cfc78 and b444172 stopped. The noise rises at 40 dB a decade above the band and
falls again towards 10 MHz, where the zero at fs/2 sits. Its 63.43 dB lay 1.4 standard deviations under the median
of the estimator over the model's start states in that run, so it was a low draw and not the modulator's margin.

Five faults are planted as patches on a copy of the project: ota2's Miller capacitors at a tenth (loop2,
ota2_pm), path B of the fs/2 section left uncrossed (the model's sndr row, through the impulse bench), one path B
unit of integrator1 drawn 2% large (lvs), the clockgen hold chain bypassed and y_a swapped with y_b (both
logic_bench). The run on f0a2392 caught all five: four of four in the modulator's configuration (327 s) and the
layout fault in the drawn integrator's. The run on b444172 caught all five again: the modulator's four in 88 s
and the layout fault in the drawn integrator's. With fs2_uncrossed the impulse bench reads path B at +0.996 to
+0.998 of path A and the model's sndr median falls to 38.19 to 38.23 dB at the four corners. Its model runs took
80 to 84 s each, because every block run but the impulse bench's has the same deck and files as in the spec check
and was copied from it.

## Reading the transistor SNDR

A 1024-sample record has 16 in-band bins, so its SNDR is a draw. The estimator (`measure/spectrum.py`, Hann window)
fills the DC bins and the three signal bins from their counted neighbours. The model bench reads it over 200 start
states of the model with the circuit's errors at tt: median 66.12 dB, standard deviation 2.06 dB
(sign-off run on commit b444172, model). Read the tran_sndr figure as such a draw, about ±2 dB around the modulator's real figure. The
margin of the SNDR rows comes from the model's 65536-sample records, never from this figure.

## Model

`python3 -m model.bench` runs at every corner as a command bench. It simulates, through the corner's netlist with the
extracted first integrator, a unit capacitor (for kT/C), loop1 to loop3 (each OTA's DC gain) and each OTA's network
closed under `.noise` (its output noise, an estimate, since ngspice has no periodic noise analysis), settle1 (slew
rate and time constant of the first integrator) and the impulse bench (sign and gain of the fs/2 branch in each
path and each summer set). It then searches the eight comparator thresholds of its corner on the quantizer bench,
which gives the systematic part and the summer's held gain, and runs the comparator offset deck
(`benches/comparator_offsets.sp`) once on the corner's plain models and once for each of the 20 draws on the kit's
mismatch section of the same process, with the draw's number as the seed. Each draw's thresholds are the systematic
ones plus its difference from the plain run. `model/circuit.py` then runs the difference equations with those
parameters, 0.5% path mismatch in every integrator, 0.2% unit mismatch in the 16 DAC units and the comparator
thresholds of each of the 20 draws, and states clipped at 0.3 V a side. Nothing is trimmed. The bench prints the
systematic thresholds (`threshold0_a_mv` to `threshold3_b_mv`) and the σ of the random parts
(`threshold_sigma_mv`).

The dc bench runs its record first, then the same block simulations and the model at its corner and input, with no
noise and no mismatch as in the transistor record, so its model takes the systematic thresholds alone, and prints
agree_pct. The model bench and both dc runs at a corner simulate each block once: every block run is kept in
`build/blocks` under a digest of its deck, the contents of the files that it includes and ngspice's version and
start-up file, and a later run with the same digest waits for the first and copies its files. The dc runs give their
block runs the corner's header without the dc input, which none of those decks reads. The planted fault `fs2_uncrossed` (path B of the fs/2 section
taken straight) reaches the model through the impulse bench and drops model.sndr_db to about 38 dB.

## Maximum stable input

The model's SNDR against input level (`doc/sndr_level.png`, at ss_cold from the run on commit 82c86f1)
peaks near -3 dBFS and collapses above the maximum stable input. With the comparators' thresholds in the model,
the SNDR stays within 6 dB of its peak up to -0.5 dBFS at tt and ff_cold and -1.0 dBFS at ss_cold and ss_hot
(sign-off run on commit b444172, model). Keep the input at or under -1 dBFS.

## Logic and flow

`make flow` places and routes clockgen, dac_driver and the output logic on the kit's stock OpenROAD flow
(`flow/`), with the slow and fast Liberty corners and a 5% derate. Every cell of clockgen and dac_driver is kept, so
they come back with exactly their synthesised cells, and `flow/routed_spice.py` writes each block as a subcircuit with
one grounded capacitor per net from the extraction. Those netlists are what every deck simulates. The flow bench
reads the worst slack over both corners and the route violations, and the logic bench runs the Icarus testbenches,
the output logic's among them, on the ideal loop's code stream.

## Corner crossings

`make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges
that the locked corners leave out, outside CI. loop1 and settle1 simulate the extracted ota1 and integrator1 with the
schematics of the other blocks; the other benches hold no drawn cell and are schematic.

| Bench and figure | ff, 1.08 V, 85 C | ss, 1.32 V, -40 C | tt, 1.08 V | tt, 1.32 V | ss cold, bcs passives | ff cold, wcs passives |
|---|---|---|---|---|---|---|
| loop1 gain_db (at least 50), lower of both phases | 57.76 | 60.42 | 59.02 | 59.95 | 59.54 | 61.53 |
| loop1 pm_deg (at least 60), lower of both phases | 68.43 | 72.98 | 68.55 | 71.93 | 61.78 | 76.40 |
| loop2 pm_deg (at least 60) | 75.13 | 85.79 | 79.53 | 80.01 | 73.53 | 86.57 |
| loop3 pm_deg (at least 60) | 79.12 | 87.14 | 82.45 | 84.21 | 73.77 | 90.64 |
| settle1 settle_ns (at most 40) | 31.23 | 19.59 | 24.52 | 21.56 | 25.16 | 18.86 |
| impulse wiring_error (at most 0.2) | 0.0106 | 0.0078 | 0.0099 | 0.0081 | 0.0080 | 0.0065 |
| quantizer gain (ladder 0.2105) | 0.2048 | 0.2151 | 0.2051 | 0.2119 | 0.2000 | 0.2136 |
| quantizer comparator delay, ns | 0.54 | 0.54 | 0.69 | 0.45 | 0.96 | 0.35 |
| clockgen gap, ns | 2.02 | 1.65 | 2.26 | 1.60 | 2.52 | 1.25 |
| clockgen bottom-plate delay, ns | 0.26 | 0.24 | 0.33 | 0.22 | 0.42 | 0.17 |
| clockgen integration window, ns | 47.7 | 48.1 | 47.4 | 48.2 | 47.0 | 48.6 |

Every bench works at every crossing, and every figure that a row holds stays within its limit. The tightest is the
common-mode phase margin of ota1 with slow transistors and the smallest passives, 61.78 degrees with p1 high and
63.07 degrees with p2 high, because the Miller and CMFB capacitors shrink while the transistors slow. The crossings
configuration holds that case as a row of its own (ota1_cm_pm_p2, p2 high). The impulse bench first stopped at the
fast, cold crossing with the largest passives, 15 ns into the supply ramp, because its x2 sources stood at 0.6 V
while the supply was still under 0.5 V; they now ramp with the supply, and the bench runs through. The loop1 runs
are from commit caba993, with each integration phase held in turn (`signoff sim` of the crossings configuration,
`build/crossings_loop1`). The loop2, loop3, settle1 and impulse runs are from the tree between commits 17f3ae7 and
446bca5, before the 1 TOhm node ties and before ota1's CMFB sets were split between its sides
(`build/crossings_a`); the impulse run at the fast, cold crossing is from commit c71142c (`build/crossings_b`); the
quantizer and clockgen runs are from commit 1ad5a93 (`build/crossings_c`), so the quantizer rows are those of the
previous triode comparator and its ladder. The runs other than loop1's were not repeated on the commit of the
sign-off run.

## Simulation time

Each ngspice run uses one thread. The times below are the analysis times that each deck prints, from the sign-off
run on commit b444172. They are elapsed times, not CPU: for the first 45 minutes of that run sixteen runs shared the
eight cores, so most of them are about twice what the same deck takes alone (settle1 at ss_hot took 64 s alone, 77
to 80 s with eight copies at once and 151 to 160 s with sixteen, design notes, Sign-off time).

| Bench | Circuit | Simulated | Analysis time |
|---|---|---|---|
| loop1, loop2, loop3 | one OTA in its network, AC, loop1 in both integration phases | | 1 to 6 s each |
| settle1 | integrator1 (extracted), clockgen, dac_driver, integrator2 and summer as load | 0.81 us | 165 to 176 s |
| paths | the same fixture, one run a mismatch sample | 0.91 us | 189 to 199 s a sample |
| impulse | nyquist_section, summer, comparators, clockgen | 1.16 us | 157 s |
| reset | whole modulator, one run a release time | 1.35 to 1.43 us | 406 to 449 s |
| quantizer | summer, ladder, comparators, one run a mismatch sample | 4.2 us | 237 to 345 s a sample |
| clockgen | clockgen and dac_driver as routed | | about 23 s (run outside CI, ss_cold) |
| outputs | whole dsmod, output registers included | 2.7 us | 1349 to 1664 s |
| model | unit capacitor, loop1 to loop3, three noise runs, settle1, the quantizer's threshold search, 21 runs of the comparator offset deck and impulse, each simulated once a corner and shared with the dc runs, then the model | | 1911 to 2016 s of block runs, 1998 to 2102 s wall |
| dc | dsmod_core, one run an input, then the model from the shared block runs | 21.7 us | 3423 to 3489 s a record that runs through, 3639 and 4880 s for the ff_cold and ss_cold records at +0.3 FS with one restart |
| sine | dsmod_core | 52.9 us | stopped at 4.65 us after 1182 s; 4600 s whole in the run on commit f0a2392 |
| flow | OpenROAD, three blocks side by side, in `make all` | | 46 to 58 s wall each |

The dc records are the longest runs. The bench starts its record at once and reads the model after it, by when the
model bench at the same corner has stored the block runs, and the model bench and both dc runs at a corner simulate
each block once (Model, above). `.ci/run` gives the modulator sixteen runs at once, so that the short benches run
beside the dc records, and runs the drawn integrator's configuration at a lower priority. The sine and dc decks keep
the configuration's tolerances for the first microsecond and then loosen the time-step control, which the design
notes show moves x1 by at most 0.04 mV with the same codes. Most steps of a record fall in the 5 ns after a clock
edge, where the truncation-error control sets them, and 86% of the CPU goes into evaluating the PSP devices, so fewer
steps are the only large saving. In the run on b444172 the spec check of the modulator ended at 4900 s with the
ss_cold record at +0.3 FS, which ran 14.8 us before its stop and then the whole record again, and the planted faults
took 88 s after it. The whole run took 84 minutes (5058 s, 509 CPU-minutes), against 76 minutes on aab7900,
86 minutes on f0a2392, 128 minutes on 82c86f1 and 192 minutes on 64cfc78, before the block runs were shared. The
last sine record that ran through took 4600 s, in the run on f0a2392, so a sine record that runs through again will
set the length of the run. A machine of two cores could not hold this CI.

## Using it

You need the `signoff` command, which is the project's sign-off tool and is not part of this repository, with
ngspice, Yosys, Icarus Verilog and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with the packages in
`requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in
`signoff/pending`, the verdict is SIGNOFF OPEN.

Build the logic and run the main job, the modulator with a -3 dBFS sine at the typical corner:

    make sine

Run the tests (measurement code, then the logic testbenches):

    make test

Draw the first integrator, route the logic, and run the corner crossings outside CI:

    make layout
    make flow
    make crossings

`make signoff` runs both sign-off configurations one after the other; `bash .ci/run` runs them as CI does, side by
side.

## Documents

- `doc/datasheet.md`: the user guide, with the figures at every corner and the run that made each.
- `doc/design_review.rst`: the faults found in the plan and the test or run that covers each.
- `doc/design_notes.md`: each design failure with its cause and fix, and the layout of the first integrator.
