# dsmod: double-sampled delta-sigma modulator on IHP SG13G2

dsmod is a third-order, double-sampled, switched-capacitor delta-sigma modulator for the analog front end of a
microcontroller. It runs from a 10 MHz clock and samples on both phases, so it produces 20 MS/s of 5-level codes,
and it is meant to reach 62 dB SNDR over a 312.5 kHz band (OSR 32). The noise transfer function is
(1 - z^-1)^2 (1 + z^-1). Its zero at fs/2 leaves almost no quantization noise near fs/2, so a mismatch between
the two sampling paths has little to fold into the band. The input is fed forward to the quantizer, so the signal
transfer function is 1. The circuit uses sg13_lv devices only, and the kit's cap_cmim and rppd.

The whole modulator is on transistors and runs at four corners, with the rows not met yet listed as open. Its first integrator (ota1, both
sampling paths, CI1 and the switches) is drawn with the kit's PCells and extracted, and every bench of the modulator
simulates that extraction. The behavioural model, the output registers (y_a, y_b) and the logic flow are not built
yet, and every open item is listed in `signoff/pending`.

## Block diagram

```
inp,inn --+--> integrator1 --x1--> integrator2 --x2--> nyquist_section --w3--+
          |    (ota1, paths A/B,   (ota2)              (ota2, path B crossed) |
          |     4-unit DAC each)                                              |
          +---------------------> summer (sets A, B: X + x1 + x2 - x3) <------+
                                        | sp, sn
                     ladder --taps--> 4 x comparator --t[3:0]--> dac_driver --> DAC switches
clk, rst_n --> clockgen (sg13g2 cells) --> p1, p2, p1d, p2d and complements, latch, rst
ibias --> bias --> vbp, vbn, vcmlo
```

| Block | File | Contents |
|---|---|---|
| ota1, ota2 | `cells/ota1.spice`, `cells/ota2.spice`, `layout/ota1.py` | Two-stage Miller OTA, PMOS input pair at vcmlo, double-sampled switched-capacitor CMFB; ota2 at half the current; ota1 drawn |
| integrator1 | `cells/integrator1.spice`, `layout/integrator1.py` | Paths A and B of 4 + 4 units of 0.1 pF a side, shared by input sampling and the DAC; CI1 = 0.4 pF; differential reset; drawn around ota1 |
| integrator2 | `cells/integrator2.spice` | Cs2 = CI2 = 0.1 pF, bottom plates to vcm while integrating |
| nyquist_section | `cells/nyquist_section.spice` | integrator2 with path B crossed, the fs/2 zero |
| summer | `cells/summer.spice` | Two passive sets of 4 x 50 fF a side, gain 4/19, w3 straight in set A and crossed in set B |
| comparator | `cells/comparator.spice` | Latched comparator with a signal pair and a reference pair, NAND SR latch |
| ladder | `cells/ladder.spice` | rppd string from vrefp to vrefn with four taps cut to the summer gain |
| bias | `cells/bias.spice` | Mirrors of the 10 uA input, vcmlo at 0.23 vdd |
| clockgen, dac_driver | `rtl/clockgen.sv`, `rtl/dac_driver.sv` | SystemVerilog on sg13g2_stdcell cells, synthesised by Yosys into `build/logic/` |
| dsmod | `cells/dsmod.spice` | Top level, with an estimated wire load on every net that crosses it |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | Common mode vcm, full scale 0.8 V differential peak |
| vrefp, vrefn | input | 1.0 V and 0.2 V |
| vcm | input | 0.6 V |
| ibias | input | 10 uA into the pin |
| clk | input | 10 MHz, 50% duty. p1 is high while clk is high |
| rst_n | input | Low clears the three integrators while the phases run; the code is valid from the fourth sample after release |
| t[3:0] | output | Thermometer code of the last decision. The decision on set A is taken as clk falls and holds until clk rises, the decision on set B the other way round |

Full scale (FS) is the DAC's outer level, 0.8 V differential. Codes are reported as a share of FS, so code 0 to 4
reads -1, -0.5, 0, +0.5 and +1.

## Timing

Each half period of 50 ns is one sample. At the end of p1, path A of every integrator has sampled and summer set A
holds V[n]. The comparators latch in the gap after p1 falls, and path A integrates X[n] - Y[n] while p2 is high.
Path B does the same half a period later.

## Layout

![integrator1 with ota1, drawn](doc/integrator1_layout.png)

`make layout` draws both cells into `build/layout/` with KLayout and the kit's PCells (`layout/ota1.py`,
`layout/integrator1.py`), and `tools/plot_layout.py` makes the picture above from that GDS. The 16 sampling units and
the 8 CI1 units form two rows of twelve inside a ring of 32 dummy units. Each row reads
`ap bp cp cn bn an ap bp cp cn bn an` (path A, path B, CI1, then the side) and the lower row is its point
reflection, so every group of four units has its centroid at the centre of the array. The switches of each unit sit
beside it in the strip between the rows. ota1 is placed to the right, with its input pair in the order
`ABBAAB BAABBA` and every other pair mirrored about its centre line. The MIM capacitors sit between Metal5 and
TopMetal1, and the switch wiring stays on Metal1 to Metal4.

| Cell | Size | Area |
|---|---|---|
| ota1 | 87.1 x 133.3 um | 11,618 um2 |
| integrator1, ota1 included | | 50,959 um2 |

The areas are those of the sign-off run on commit 438628a (extracted layout). Magic extracts capacitance only, and
signoff simulates that netlist wherever the cells are used. The design notes
give the wiring figures, the checks made while drawing, and the failures met on the way.

## Results

The sign-off run is `.ci/run` on commit 438628a, in a fresh clone with an empty HOME, started at 09:40 on
2026-12-23. It took 5544 s (92 minutes) and 486 minutes of CPU on this eight-core machine. signoff/int1.toml ended
SIGNOFF OPEN: DRC, LVS and extraction pass on both drawn cells, and its two rows are open only because their
benches also simulate undrawn blocks. signoff/dsmod.toml ended SIGNOFF FAIL, because one dc record (ss_cold,
+0.3 FS) stopped and that row was not on the open list; the commit that holds this file lists it, and differs from
438628a only in that list, the documents, the spectrum plot and its script's label.

Every bench of the modulator simulates the extracted ota1 and integrator1 where it holds them ("extracted" below);
the other blocks are schematics with estimated wire loads.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| ota1_gain | at least 50 dB | 59.57 | 59.55 | 57.58 | 61.53 | extracted, loop1 |
| ota1_pm | at least 60 deg | 70.65 | 68.40 | 69.66 | 70.23 | extracted, loop1 |
| ota2_pm | at least 60 deg | 79.77 | 78.48 | 78.92 | 80.96 | schematic, loop2 |
| ota3_pm | at least 60 deg | 83.94 | 78.63 | 82.03 | 85.08 | schematic, loop3 |
| int1_settle | at most 40 ns | 21.59 | 29.39 | 30.68 | 17.12 | extracted, settle1 |
| int1_paths | at most 0.5% | 0.0026 to 0.101 over 8 samples | | | | extracted, paths |
| dc_function, -0.45 FS | at most 1% FS | 0.125 | 0.125 | 0.125 | 0 | extracted, dc |
| dc_function, +0.3 FS | at most 1% FS | 0.125 | stopped at 2.45 us (open) | 0 | 0.125 | extracted, dc |
| tran_sndr | at least 62 dB | 65.76 | | | | extracted, sine |
| power | at most 2.2 mW | 0.846 | | | | extracted, sine |
| cap_ratio (stretch) | at most 0.1% | 0.00001 | | | | extracted, capratio |
| fs2_wiring (own row) | at most 0.2 | 0.0088 | | | | schematic, impulse |
| reset_release_cm (own row) | at most 50 mV | | 59.6 to 66.2 (open) | | | extracted, reset |
| quantizer_thresholds (own row) | at most 15 mV | 147 to 357 over 8 samples (open) | | | | schematic, quantizer |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | | | Icarus, logic |
| sndr, mismatch_loss, model_agree, sndr_stretch | | not built (the model) | | | | open |
| logic_setup, logic_hold, logic_route | | not built (the flow) | | | | open |

The open rows and the reason for each are in `signoff/pending`. In short: the dc record at ss_cold and +0.3 FS
still ends in a time-step stop that the PSP devices' convergence at -40 C causes; the extracted ota1 holds x1's
common mode 60 to 75 mV under vcm because the clock wiring couples into the first integrator, which fails the reset
row; and the comparators' offsets under mismatch are ten to twenty times what the loop tolerates, so the quantizer
needs a preamplifier. The dc and sine runs carry no mismatch, so the comparator offsets do not show in their
figures. The common-mode shift of x1 is in them, and the modulator still converts.

![Output spectrum at -3 dBFS](doc/sine_spectrum.png)

The spectrum above is from the sine bench of the same run (extracted integrator1). The noise rises at 40 dB a
decade above the band and falls again towards 10 MHz, where the zero at fs/2 sits. x1 peaked at 0.425 V
differential over the record.

Three faults are planted as patches on a copy of the project, and the run caught all three: ota2's Miller
capacitors at a tenth fail ota2_pm in loop2, the clockgen hold chain bypassed fails logic_bench, and one path B unit
of integrator1 drawn 2% large fails lvs.

## Reading the transistor SNDR

A 1024-sample record has 16 in-band bins, so its SNDR is a draw. The estimator (`measure/spectrum.py`, Hann window)
fills the DC bins and the three signal bins from their counted neighbours. Over 1000 records of the ideal loop at
-3 dBFS, each from another start state, it reads a median of 66.75 dB with a standard deviation of 2.48 dB, and 2% of
the records read under 62 dB; eight 65536-sample records of the same loop read 65.9 to 68.9 dB, median 67.3 dB
(`tools/estimator_spread.py`, seeds 1 and 2, model). Read the tran_sndr figure as that draw, about ±2.5 dB around
the loop's real figure and about 0.5 dB under it. The margin of the SNDR rows comes from the model's long records,
never from this figure.

## Maximum stable input

The loop is stable up to -1 dBFS (0.71 V differential peak) with every integrator state clipped at 0.3 V a side,
the OTA output range at 1.08 V. There the ideal loop reaches a median SQNR of 65.0 dB over eight start states, all of
them at 62 dB or more; at -0.5 dBFS it reaches 60.7 dB, at 0 dBFS 46.3 dB and at +1 dBFS 25.2 dB. After an overload
of up to +3 dBFS that drops to -6 dBFS, no quantizer overload remains (`tools/stable_input.py`, seed 1, model). Keep
the input at or under -1 dBFS. The model's SNDR against input level, with the circuit's errors, is not built yet.

## Corner crossings

`make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges
that the locked corners leave out, outside CI. loop1 and settle1 simulate the extracted ota1 and integrator1 with the
schematics of the other blocks; the other benches hold no drawn cell and are schematic.

| Bench and figure | ff, 1.08 V, 85 C | ss, 1.32 V, -40 C | tt, 1.08 V | tt, 1.32 V | ss cold, bcs passives | ff cold, wcs passives |
|---|---|---|---|---|---|---|
| loop1 gain_db (at least 50) | 57.76 | 60.42 | 59.03 | 59.96 | 59.54 | 61.54 |
| loop1 pm_deg (at least 60) | 68.45 | 73.38 | 68.83 | 72.04 | 62.80 | 76.55 |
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
common-mode phase margin of ota1 with slow transistors and the smallest passives (62.8 degrees), because the Miller
and CMFB capacitors shrink while the transistors slow. The impulse bench first stopped at the fast, cold crossing
with the largest passives, 15 ns into the supply ramp, because its x2 sources stood at 0.6 V while the supply was
still under 0.5 V; they now ramp with the supply, and the bench runs through. The loop, settle1 and impulse runs are
from the tree between commits 17f3ae7 and 446bca5, before the 1 TOhm node ties (`build/crossings_a`); the impulse
run at the fast, cold crossing is from commit c71142c (`build/crossings_b`); the quantizer and clockgen runs are
from commit 1ad5a93 (`build/crossings_c`). They were not repeated on the commit of the sign-off run.

## Simulation time

Each ngspice run uses one thread. The times below are the analysis times that each deck prints, from the sign-off
run on commit 438628a, in which nine to ten runs shared eight cores. A run is about 1.6 times slower there than on
an idle machine (see the design notes).

| Bench | Circuit | Simulated | CPU time |
|---|---|---|---|
| loop1, loop2, loop3 | one OTA in its network, AC | | about 1 s each |
| settle1 | integrator1 (extracted), clockgen, dac_driver, integrator2 and summer as load | 0.81 us | 89 to 100 s |
| paths | the same fixture, one run a mismatch sample | 0.91 us | 76 to 114 s a sample |
| impulse | nyquist_section, summer, comparators, clockgen | 1.16 us | 49 s |
| reset | whole modulator, one run a release time | 1.35 to 1.43 us | 141 to 154 s |
| dc | whole modulator, one run an input | 21.7 us | 2748 to 2903 s |
| sine | whole modulator | 52.9 us | 5344 s |

The sine record is the longest path and stays in CI, because no record is shortened to fit. signoff queues the runs
in the order of the rows, which puts the eight dc records before the sine, so `.ci/run` gives the modulator nine
runs at once and the dc records run at a lower priority. The drawn integrator's configuration runs beside it on one
core. The whole run took 92 minutes; a machine of two cores could not hold it.


## Using it

You need the `signoff` command, which is the project's sign-off tool and is not part of this repository, with
ngspice, Yosys, Icarus Verilog and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with the packages in
`requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in
`signoff/pending`, the verdict is SIGNOFF OPEN.

Build the logic and run the main job, the modulator with a -3 dBFS sine at the typical corner:

    make sine

Run the tests (measurement code, then the logic testbenches):

    make test

Draw and check the first integrator, and run the corner crossings outside CI:

    make layout
    make crossings

`make signoff` runs both sign-off configurations one after the other; `bash .ci/run` runs them as CI does, side by
side.

## Documents

- `doc/design_review.rst`: the faults found in the plan and the test or run that covers each.
- `doc/design_notes.md`: each design failure with its cause and fix, and the layout of the first integrator.
