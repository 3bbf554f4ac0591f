# dsmod: double-sampled delta-sigma modulator on IHP SG13G2

dsmod is a third-order, double-sampled, switched-capacitor delta-sigma modulator for the analog front end of a
microcontroller. It runs from a 10 MHz clock and samples on both phases, so it produces 20 MS/s of 5-level codes,
and it is meant to reach 62 dB SNDR over a 312.5 kHz band (OSR 32). The noise transfer function is
(1 - z^-1)^2 (1 + z^-1). Its zero at fs/2 leaves almost no quantization noise near fs/2, so a mismatch between
the two sampling paths has little to fold into the band. The input is fed forward to the quantizer, so the signal
transfer function is 1. The circuit uses sg13_lv devices only, and the kit's cap_cmim and rppd.

This is the first cut: the whole modulator is on transistors and converts at the typical corner. The layout of the
first integrator, the behavioural model and the output registers (y_a, y_b) are not built yet, and every open item
is listed in `signoff/pending`.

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
| ota1, ota2 | `cells/ota1.spice`, `cells/ota2.spice` | Two-stage Miller OTA, PMOS input pair at vcmlo, double-sampled switched-capacitor CMFB; ota2 at half the current |
| integrator1 | `cells/integrator1.spice` | Paths A and B of 4 + 4 units of 0.1 pF a side, shared by input sampling and the DAC; CI1 = 0.4 pF; differential reset |
| integrator2 | `cells/integrator2.spice` | Cs2 = CI2 = 0.1 pF, bottom plates to vcm while integrating |
| nyquist_section | `cells/nyquist_section.spice` | integrator2 with path B crossed, the fs/2 zero |
| summer | `cells/summer.spice` | Two passive sets of 4 x 50 fF a side, gain 4/19, w3 straight in set A and crossed in set B |
| comparator | `cells/comparator.spice` | Latched comparator with a signal pair and a reference pair, NAND SR latch |
| ladder | `cells/ladder.spice` | rppd string from vrefp to vrefn with four taps cut to the summer gain |
| bias | `cells/bias.spice` | Mirrors of the 10 uA input, vcmlo at 0.23 vdd |
| clockgen, dac_driver | `rtl/clockgen.sv`, `rtl/dac_driver.sv` | SystemVerilog on sg13g2_stdcell cells, synthesised by Yosys into `build/logic/` |
| dsmod | `cells/dsmod.spice` | Top level |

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

## Results

The sign-off run is `.ci/run` (a whole `signoff run signoff/dsmod.toml`) on commit 343636f, in a fresh clone with
an empty HOME, started on 2026-12-23; its verdict is SIGNOFF OPEN, with every failing item on the open list. Every
figure is from the schematic, with estimated wire loads; no layout is extracted yet, so the rows that ask for the
extracted first integrator are met on the schematic only. Where a row holds at several corners, the worst corner is
given first. The commit that holds this file differs from 343636f in the documents, the spectrum plot and the logic
test command, which now refuses an argument other than `--strict` (checked with `make test`, not with a whole
sign-off run).

| Row | Limit | Result | Corners | Source |
|---|---|---|---|---|
| ota1_gain | at least 50 dB | 57.6 dB at ss_hot (59.6 at tt, 59.6 at ss_cold, 61.5 at ff_cold) | all four | schematic, loop1 |
| ota1_pm | at least 60 deg | 71.6 deg at ss_cold (73.4 at tt) | all four | schematic, loop1 |
| ota2_pm | at least 60 deg | 78.5 deg at ss_cold (79.8 at tt) | all four | schematic, loop2 |
| ota3_pm | at least 60 deg | 78.6 deg at ss_cold (83.9 at tt) | all four | schematic, loop3 |
| int1_settle | at most 40 ns | 29.0 ns at ss_hot (22.2 at tt, 26.0 at ss_cold, 17.9 at ff_cold) | all four | schematic, settle1 |
| int1_paths | at most 0.5% | 0.086% worst of 8 mismatch samples (0.014 to 0.086%) | tt | schematic, paths |
| dc_function | at most 1% FS | 0.125% FS at tt and ff_cold (both inputs); no figure at ss_cold and ss_hot, where ngspice stops with time step too small at vrefp (pending) | tt, ff_cold | schematic, dc |
| tran_sndr | at least 62 dB | 67.7 dB (65.0 dB in the earlier run on commit 744138b, trtol 50) | tt | schematic, sine |
| power | at most 2.2 mW | 0.816 mW, of which 0.800 mW from vdd | tt | schematic, sine |
| fs2_wiring (own row) | at most 0.2 | 0.009 | tt | schematic, impulse |
| reset_release_cm (own row) | at most 50 mV | 10.0 mV | ss_cold | schematic, reset |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | event simulation | Icarus, logic |
| sndr, mismatch_loss, model_agree | | not built (the model) | | pending |
| logic_setup, logic_hold, logic_route | | not built (the flow) | | pending |

![Output spectrum at -3 dBFS](doc/sine_spectrum.png)

The spectrum above is from the sine bench of the sign-off run on commit 343636f (schematic). The noise rises at
40 dB a decade above the band and falls again towards 10 MHz, where the zero at fs/2 sits.

Two faults are planted as patches on a copy of the project, and the sign-off fault check of the run on commit
343636f caught both (2 of 2): ota2's Miller capacitors at a tenth fail ota2_pm in loop2, and the clockgen hold chain
bypassed fails logic_bench. Outside sign-off, the same Miller fault gave a loop2 phase margin of -2.6 to +0.4 degrees
at the four corners (schematic, a scratch deck of the loop2 network), and the hold bypass 228 logic-bench failures
(`sh logic/run_tests.sh` on a patched copy).

## Simulation time

ngspice with the PSP103 models of this kit is slow, so every transient bench was timed.

Each ngspice run uses one thread. The times below are the analysis times that each deck prints (`rusage time`),
from the sign-off run on commit 343636f, in which up to eight runs shared eight cores. A run on an idle machine is
about a fifth faster.

| Bench | Circuit | Simulated | CPU time | CPU per simulated us |
|---|---|---|---|---|
| loop1, loop2, loop3 | one OTA in its network, AC | | about 1 s each | |
| settle1 | integrator1, clockgen, dac_driver, integrator2 and summer as load | 0.81 us | 62 to 69 s | 77 to 85 s |
| paths | the same fixture, one run a mismatch sample | 0.91 us | 69 to 75 s a sample | 76 to 83 s |
| impulse | nyquist_section, summer, comparators, clockgen | 1.16 us | 81 s | 69 s |
| reset | whole modulator | 1.35 us | 154 s | 114 s |
| dc | whole modulator, one run an input | 21.7 us | 2309 to 2465 s at tt and ff_cold | 106 to 114 s |
| sine | whole modulator | 52.9 us | 5098 s | 96 s |

The sine record stays in CI at 85 minutes, over the 25 minutes aimed at for one run, because no record is
shortened to fit. Its cost was cut by a maximum time step of 5 ns (the `.tran` output step had capped the step at
0.1 ns), a looser truncation-error tolerance, and saving only the nodes that are read. The whole of `.ci/run` on
commit 343636f took 5269 s (88 minutes) on this eight-core machine, with the sine record as its longest path; the
run on commit 797dd0d took 4858 s. The margin to 90 minutes is small, and the next cut is the sine record's cost.

## Using it

You need the `signoff` command, which is the project's sign-off tool and is not part of this repository, with
ngspice, Yosys and Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with the packages in
`requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in
`signoff/pending`, the verdict is SIGNOFF OPEN.

Build the logic and run the main job, the modulator with a -3 dBFS sine at the typical corner:

    make sine

Run the tests (measurement code, then the logic testbenches):

    make test

`make signoff` runs the whole sign-off as CI does (`.ci/run`).

## Documents

- `doc/design_review.rst`: the faults found in the plan and the test or run that covers each.
- `doc/design_notes.md`: each design failure with its cause and fix.
