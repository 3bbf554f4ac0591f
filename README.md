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

Every figure below comes from a schematic simulation (no layout is extracted yet) with `signoff sim` on the
configuration `signoff/dsmod.toml`, at the corner named, on the commit that holds this file.

RESULTS_TABLE

## Simulation time

ngspice with the PSP103 models of this kit is slow, so every transient bench was timed.

TIME_TABLE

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
