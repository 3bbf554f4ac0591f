# Design notes

Each design failure met on the way, with its cause and the fix. Figures come from schematic runs at the corner named.

## OTAs and bias

- **Loop bench virtual grounds moved by volts.** The 1 TOhm DC feedback path could not carry the gate leakage of the input pair (about 15 pA), so the operating point was far off. The DC path is 100 MOhm, which still sits decades below the loop's lowest pole.
- **CMFB control floated in the AC bench.** With the phases held static, the switched CMFB has no DC level. The bench sets cmo to vbn plus the output common-mode error through 100 MOhm, which is what the clocked network settles to.
- **CMFB sign.** A non-inverting switched-capacitor CMFB acting on a PMOS-input stage with NMOS loads closes a positive loop. The control reaches the first stage through an inverting mirror.
- **CMFB on the second-stage sources.** The first version gave a common-mode phase margin of 29 to 55 degrees, because the loop skipped the Miller pole and met the first-stage sense pole. The CMFB now acts on the first stage, so the Miller capacitors compensate both loops.
- **Common-mode loop phase rose by 180 degrees.** The input pair's common-mode gain through the tail's output resistance closed a positive loop through the integrating capacitors. Common-mode loads were added and the tail lengthened to 1 um.
- **Gain stuck at 54 to 55 dB.** The NMOS Early voltage of this process is 2 to 5 V even at L = 2 um. A small cross-coupled NMOS pair on the first stage cancels 32 to 54% of its output conductance (never 100% at any corner, so the stage cannot latch).
- **vcmlo rose to 0.33 V at ss_cold.** Made from I times R, it moved the wrong way for the tail's headroom. It is now 0.23 of vdd from an rppd divider, buffered by a replica-biased follower.

## Logic

- **Operating point of the phase generator.** Newton's first plain iteration on the long phase loop returned NaN. The modulator benches start from zero instead (below).
- **Yosys wrote no `.subckt` with `-top`.** The top attribute is removed and `-top` dropped.
- **Bus nets became `hold2.3` names and zero-volt jumpers.** The delay chain is wired with scalar nets.
- **Gap of 1.05 ns at tt.** Each feedback path now has four dlygate4sd3 cells.
- **A planted clockgen fault gave the logic bench no value.** The logic command exited non-zero whenever a bench counted failures, and signoff reads a non-zero exit as a run that gave no figure, so the fault check saw an error instead of a failed row. The command now exits non-zero only when a bench cannot be compiled or run or prints no figures; the test target adds `--strict`, which also fails on any failure or unknown output.
- **Complement skew of 106 ps.** An inv_2 drove an inv_16. The complement stages are now inv_4 and inv_8.
- **Latch window margin of 33 ps.** The latch clock is now an a22oi window that rises two stages after a phase falls and falls one delay cell before the next phase.

## Integrators and the modulator

- **No operating point for the modulator.** Every virtual ground of a switched-capacitor integrator has no DC path, and the phase generator and the comparator latches have several states, so gmin and source stepping failed. The modulator benches power up from zero (`uic`, supply, references and bias ramped over 50 ns), as the chip does, and release reset at 450 ns.
- **173 s of CPU per simulated microsecond.** ngspice caps the time step at the `.tran` output step, so a 0.1 ns step forced 13 points a nanosecond. An explicit maximum step of 5 ns gave 107 s per microsecond at tt.
- **Integrator sign inverted.** The p-side sampling capacitors were switched into the virtual ground whose CI feeds back from outn. The bottom plate falling to its DAC level draws charge from that node, which raises the output on the other side of CI, so x1 came out as -(X - Y). The p side now integrates into vgn.
- **Settling read 48 ns at tt.** The window ended where the phase had already fallen to 90%, after the switches began to inject charge. The window now ends while the phase is still above 98% of the supply, and the same run reads 17.7 ns.
- **Virtual-ground common mode of the second integrator and the fs/2 section near 0.59 V.** Their bottom plates were shorted together while integrating, which moves no common-mode charge, so nothing pulled the virtual grounds back to vcmlo after power-up. The bottom plates now go to vcm, and each transfer halves the common-mode error.
- **Path mismatch read up to 1.0% at tt.** The input alternated sign from path A to path B, so the OTA offset added to one path's step and took from the other's. Each path now sees both signs equally often and the offset cancels. The same eight samples then read 0.012 to 0.092%.
- **Half of every CPU second went into rejected time steps.** The time-step control rejected 30% of the points on the many sharp logic edges. A truncation-error tolerance of 50 (`trtol`) cut the CPU time per simulated microsecond by 1.8 times, and 30 by 1.6 times. Both moved x1 at the sample instants by less than 0.2 mV with the same codes, over 1 us at tt. The configuration uses 30.
- **The SNDR estimator read about 1.4 dB low.** It filled the two DC bins and the three signal bins with the mean of the counted bins, and under the f^4 rise of the noise that mean sits near the band edge. Each of those bins now takes the linear interpolation between its nearest counted neighbours (bins 0 and 1 take bin 2). On ideal-loop records of 1024 samples at -3 dBFS from 1000 start states the median reading rose from 65.3 to 66.8 dB (`tools/estimator_spread.py`, seed 1, model, commit 6fc191f). The spread stays: σ is 2.5 dB, and the median sits 0.5 dB under the median of eight 65536-sample records (67.3 dB, 65.9 to 68.9 dB).
- **No wire load on the nets that cross the top level.** The phase lines, latch, reset, codes, DAC controls and bias lines carried only their gates. Each now has an estimated load at the top of its range: 100 fF on every phase line and on latch, 50 fF on rst and rstb, and 20 fF on each code, DAC control and bias line. With the same loads added to the clockgen bench the gap at ss_cold went from 2.52 to 2.53 ns, the bottom-plate delay from 0.44 to 0.41 ns and the DAC drive delay after p2d from 1.04 to 1.67 ns, all inside the timing budget (clockgen bench, schematic, commit 2314fe9 against the deck of 75f6b83).
- **The first valid code after a mid-phase release was read one sample late.** The reset measurement counted four decisions from the first clock edge after release, which is right only when reset is released at an edge. It now counts from the last edge at or before the release, so that releases at 450, 475 and 525 ns read the decisions at 650, 650 and 700 ns.
- **Second-integrator virtual ground 60 mV above vcmlo with the extracted first integrator (open).** With integrator1 simulated from its extraction (capacitance only, the rest schematic, uncommitted tree), the reset bench at ss_cold read 65.1, 66.2 and 59.6 mV for releases at 450, 475 and 525 ns against the 50 mV limit. All of it came from integrator2, whose virtual-ground common mode stayed 55 to 67 mV above vcmlo through the whole run, before and after release. The same bench with the schematic integrator1 and the same wire loads read 9.7, 9.2 and 11.1 mV (schematic, commit b6b6b49). The cause is not found. A common-mode shift of x1 in the extracted cell, which integrator2 samples and then returns to vcm, is the first suspect.
- **x1 common mode 60 to 75 mV under vcm in the extracted first integrator (open).** The suspect above holds. In the reset bench at ss_cold (release at 450 ns) x1's common mode is 0.545 V at 400 ns and falls to 0.526 V by 1.3 us with the extraction, against 0.593 V with the schematic, and integrator2's virtual grounds sit 55 to 67 mV above vcmlo as a result. With the extraction's 909 capacitors removed, x1 is at 0.593 V again, and so it is with only the 292 capacitors to the clock, phase and reset lines removed, while removing the 32 of them on ota1's common-mode nodes (cm, the CMFB set capacitors and vcm) changes nothing. So the clock wiring couples into the signal side of the first integrator (the largest are 27 fF from p1db to inp and from p2d to inn, 1.2 to 1.8 fF from p2 to each output and virtual ground, and 4.2 fF from p2 to vcmlo), and the switched-capacitor common-mode loop settles off vcm. The layout must route the phase lines as balanced complementary pairs, or shielded, away from the inputs, the plates and vcmlo. The reset row is listed as open until then (scratch runs on commit 8f5d62a, the extracted netlist edited by hand).
- **The sine record queued behind the dc records.** signoff starts runs in the order of the rows, and the locked rows put the eight dc runs before the sine. With seven cores for the modulator the sine waited for a dc run to end, and the whole CI would have passed 120 minutes. The modulator's configuration now gets nine runs at once, and the dc runs start ngspice at a lower priority, so that the sine keeps a whole core.
- **Every run is about 1.6 times slower on a full machine.** The same 1.2 us cut of the dc deck took 146 s alone and 238 s while ten runs shared the eight cores (tt, +0.3 FS, commit 438628a's circuit). The wire loads of the top level cost 7% (136 s without them, 143 s at the lower end of their ranges) and the extraction of integrator1 another 7% (222 s against 238 s, both on the full machine). The CPU figures of the README come from a whole CI run, and so include that load.

## Quantizer

- **Shared-tail latched comparator.** The tail falling at the latch edge pulled the floating summer output common mode down by about 0.45 V, so decisions followed the references only. The clocked switches now sit above the input devices.
- **Threshold moved with the common mode.** With the input devices in saturation, a 30 mV common-mode difference between the signal and reference pairs shifted the threshold by more than 12 mV at ss_cold. The inputs work in triode at L = 0.5 um.
- **Decisions alternated by 2 to 10 mV.** The NAND SR latch loaded the regenerating nodes by the stored bit. Two inverters a side now buffer it.
- **Summer plate common mode drifted by 0.25 V.** The bottom plates were reset by shorting p to n. They now reset to vcm.
- **Held gain 20% high.** Charge from the input switches at the end of p1 added to the sum. The input switches are 0.3 um wide, the output switches stay closed through the latch, and the load capacitor is trimmed.
- **Carry-over of 0.10 of the previous sum.** The comparator input nodes kept the other set's value. sp and sn are shorted for 1 to 2 ns after each phase rises, then connected to the new set until the other phase rises.
- **Every transient bench with a `.meas` line ran twice.** In batch mode ngspice runs the netlist's analysis again after the `.control` block when the deck holds measurements, so the sine record took two full runs. Each transient deck now ends its control block with `quit`.
- **Time step too small at vrefp in the dc runs at the slow corners (see below).** Newton stopped converging and the step fell to 6e-21 s, always naming node vrefp. Under trtol = 30 it happened at ss_cold (-0.45 FS at 23 ns, during the supply ramp; +0.3 FS at 20.65 us) and at ss_hot (+0.3 FS at 21.65 us); under trtol = 7 at ss_hot +0.3 FS at 6.15 us. Every stop after power-up whose time was read exactly fell on a rising edge of the bench clock (50 ns + k 100 ns), on the first step after the source's breakpoint, from a quiet circuit. What was tried, each on the same decks: a clock without breakpoints (tanh of a sine) stopped earlier, near clock edges at 0.2 to 0.3 us, so the breakpoint is not the cause. With that clock, ss_cold +0.3 FS stopped at 21.8 ns during the supply ramp; there an ideal 2 pF decoupling capacitor or ideal tap capacitors still stopped, while ideal resistors for any part of the ladder, no tap capacitors, or rshunt = 1e10 got past it. The 23 ns stop of ss_cold -0.45 FS with the bench clock is more fragile: an ideal decoupling capacitor, ideal ladder resistors, typical resistors or typical capacitors each got past it. While the step collapsed at 6.15 us, the ladder's r3_cmc units warned that |V(i1,c)| exceeded 9.9e9 V, so Newton's iterates diverged there. rshunt = 1e10 got both +0.3 FS runs through but stopped ss_cold -0.45 FS at 17.85 us, alone and with abstol. A Newton current tolerance of 100 pA (abstol = 1e-10, default 1 pA) took all four slow-corner runs to the end of the record, with errors of 0 to -0.125% FS, but in the next sign-off run on the same setting (commit 7cacf5d) tt +0.3 FS stopped at 5.45 us and ff_cold -0.45 FS at 17 ns during the supply ramp, where the default finishes. Each setting so far stops about one run in four at a point that moves with the setting, so no setting was kept: the dc deck runs at the default, and dc_function stays open at the slow corners. The root cause inside the models is not found; the likely part is the ladder's rppd (r3_cmc) next to the stiff vrefp node, and the next step is a ladder bench at the slow corners with the tap loads switched as in the modulator.
- **Time step too small at vrefp: cause and mend.** The 22.77 ns stop of ss_cold at -0.45 FS reproduces in 6 s with the dc deck cut to 60 ns. On that cut the stop needs the slow process, the low supply and the cold together: ss at 1.2 V, tt at 1.08 V and ss at 27 C all run through, and so does the same deck with `rshunt` of 1e12 or 1e9 (1e15 still stops). Ramping the input with the supply still stops, at 24.57 ns. The reference network alone (`benches/refnet.sp`: pins, decoupling, ladder, the 32 DAC units with their switches, dac_driver and clockgen) runs 5.05 us at ss_cold with no stop, and vrefp droops by 2.8 mV there, so the stop is not in the reference network. vrefp is named because it is the node with the largest charge: once the step has fallen below about 1e-18 s, the round-off of its 2 pF charge divided by the step exceeds any current tolerance, and Newton can no longer converge there whatever started the collapse. The start is a Newton failure at an ordinary step. ngspice gives the OSDI PSP devices no gmin, and at -40 C the nodes held only by leakage (stack nodes inside the dac_driver cells, seen at -0.2 V, and the plates of every switched capacitor in the non-overlap gap) have conductances near 1e-20 S, so an update on them is set by current noise and diverges; the ladder's r3_cmc units then report iterates near 1e10 V. `rshunt` puts a floor of conductance on every node. Checked on 2.5 us records against the deck at the default options, x1 at 40 sample instants and the codes from reset release: rshunt 1e9 moved x1 by 0.29 mV at ss_cold, over the 0.2 mV bound, because 1 nS loads the plates; rshunt 1e12 moved it by 0.016 mV with the same codes; the progress reports by 0.023 mV; a 2.5 ns maximum step by 0.10 mV; the three together by 0.073 mV at ss_cold and 0.003 mV at tt, with the same codes. On the extracted integrator, rshunt 1e12 moved settle1 by 0.001 ns (21.595 ns at tt, 29.392 to 29.393 ns at ss_cold) and the sixteen paths samples at tt and ss_cold by at most 0.0006 percentage points. Four whole ss_cold records with rshunt 1e12 ran to their end, at -0.45 and +0.3 FS with 5 ns and with 2.5 ns maximum steps (errors 0 and -0.125% FS, 1973 to 2032 s of CPU each). reltol 1e-3 stopped in the ramp at 22.2 ns, and trtol 50 changed the codes, so neither was kept. Every simulation now runs with `rshunt=1e12`, and the dc deck with a 2.5 ns maximum step. A finish of a chaotic record is weak evidence (rshunt 1e10 finished two records and stopped a third earlier), so the rows at every corner in CI are what shows the mend. All runs were on the schematic integrator at commit c747001 with the decks changed in scratch copies, except the settle1 and paths checks, which were on the extracted layout of commit b1a5d91.
- **Time step too small at vrefp: the mend held in 7 of 8 sign-off records (open).** In the sign-off run on commit 438628a, with the extracted first integrator, the top level's wire loads, the 1 TOhm ties and the 2.5 ns step, seven dc records ran to their end (0 to 0.125% FS at tt, ss_hot and ff_cold, and at ss_cold for -0.45 FS), and ss_cold at +0.3 FS stopped at 2.45 us, again at vrefp. The recorded attempts are now: Newton current tolerance of 100 pA, rshunt 1e10 and a clock with no breakpoints (previous cut), rshunt 1e9 with a 2.5 ns step (ran through, but moved x1 by 0.29 mV), and rshunt 1e12 with a 2.5 ns step (four of four schematic records, seven of eight extracted ones). None removes the cause, which sits in the convergence of the OSDI PSP devices on nodes held only by leakage at -40 C. dc_function stays open with these figures. The next steps are a Newton-limiting option or a damped device model for the kit's PSP, and tying the stack nodes that the standard cells leave floating through the cells' own well and substrate leakage at a realistic value.

- **Summer gain set partly by the comparator gates.** The 10 fF load that was meant to set the gain sits beside about 25 fF of comparator signal gates, so the gain follows the gates: it is 0.1% (tt), 0.5% (ff_cold) and 2.4% (ss_cold) under the ladder's 4/19 (quantizer bench, schematic, commit 2314fe9). That moves the outer thresholds outwards by up to 15 mV referred to V. The ideal loop loses 0.16 dB from that shape at 15 mV and 0.48 dB at 30 mV (`tools/threshold_tolerance.py`, 16 start states, seed 1, model), and a larger load would lower the gain and so raise every comparator offset referred to V. The load was kept, and the claim that capacitor ratios set the gain was corrected.
- **Thresholds inside the ideal ones at ss_cold (open).** The threshold search of the quantizer bench finds the outer and inner thresholds 29.3 and 9.1 mV inside ±0.6 and ±0.2 V at ss_cold, 5.0 and 3.0 mV inside at tt, and 5.0 and 1.0 mV outside at ff_cold (schematic, no mismatch, commit 2314fe9), while the held gain alone would move them outwards. The comparator's own threshold gain is therefore about 7% low at ss_cold. The ideal loop loses about 0.1 dB from that shape at 30 mV, so it is recorded and not mended. Kickback onto the floating sp and sn, against the stiff ladder taps, is the first suspect.
- **Comparator offsets far beyond the loop's tolerance (open).** Over the mismatch samples at tt the threshold errors referred to V reach 357 mV, and the worst of each of the 8 samples lies between 147 and 357 mV (quantizer bench, schematic, commit b2356d4), against a bound of 15 mV, where the ideal loop loses at most 0.42 dB in the worst fixed pattern. Set A and set B agree within 4 mV, so the offsets are the comparators' own. The clocked switches, the latch pair and the precharge devices are near minimum area, with a threshold-voltage σ of 7 to 13 mV each in the kit's mismatch model. Their offset reaches the decision through the small transconductance of the triode input pair, and the summer's gain of 0.21 multiplies whatever is left at sp and sn by 4.8. A preamplifier, or much larger devices in the comparator, is needed, and the model's budget must carry what remains. The offset-cancelled trial below brought the worst threshold error down to 62.6 to 90.8 mV but is not in the design.
- **A mismatch sample of the quantizer bench had no operating point.** With mismatch the latches gave ngspice no operating point, and in one of eight samples its transient fallback stopped with time step too small. The bench now starts from zero (`uic`), since its first half period is not judged.
- **The delay probe never toggled under mismatch.** Its 5 mV drive is smaller than a sample's offset, so the delay measures failed and other lines used them. The bench now prints the delay only when all four edges are found.
- **Larger devices instead of offset cancellation (not simulated).** Referred to sp and sn, the bound leaves a σ of about 1.3 mV for a comparator's offset over the 32 comparators of 8 samples. With the kit's 3.9 mV um for NMOS threshold mismatch, each device of a signal and a reference pair would need about 38 um² of gate, some 0.3 pF on each summer node per comparator against the summer's 0.24 pF. Sizing by area was dropped for offset storage.
- **Offset-cancelled comparator (trial, kept out of the design).** In this trial two resistor-loaded preamplifier stages sit ahead of the StrongARM latch. For about 13 ns at the start of each phase (zerob low) both stages are closed on themselves and the input capacitors sit on the ladder taps, so the capacitors store the taps and both offsets. The plates then leave the taps (tapb) and join sp and sn (senseb), each step about 0.4 ns after the last. The summer makes the three lines from p1 and p2 through an RC of 220 kOhm and 100 fF. The entries below come from the quantizer testbench at tt without mismatch (schematic), run on the trial commits after commit fc8e2e8, the last one at commit 97165df. The modulator keeps the triode comparator, because the trial misses the row and slows the simulation (both below).
- **Zeroing kept the previous decision.** The first version had a signal pair and a reference pair on shared 200 kOhm loads, with PMOS switches moving the signal gates between the taps and sp and sn. Its thresholds were off by up to -70.6 and +78.7 mV, and sets A and B disagreed by up to 73 mV. The first stage's output pole (200 kOhm on the 30 fF storage capacitor, about 7 ns) does not settle in the 13 ns window, so the stored level followed the last decision. The loads are now 50 kOhm and the tail 12.5 kOhm, at four times the current, and sets A and B then agree within 0.01 mV.
- **Thresholds 8 to 9% outside the ideal ones.** With the faster first stage the thresholds were ±50.5 and ±18.2 mV out. The shared loads make the threshold depend on the common mode of sp and sn against that of the taps, 8 mV apart here, so the reference pair was replaced by 10 fF input capacitors ahead of a single pair. That brought the errors to ±42.4 and ±14.1 mV, 7.06% of every threshold.
- **Input plates short of sp and sn.** At the latch edge the plate on sp (0.53 V) still stood 8 mV above sp, and the plate on sn (0.66 V) 1.2 mV above sn. A PMOS switch of 0.5 um by 0.3 um conducts only in weak inversion near 0.55 V and does not return in 30 ns the charge that its own edge puts on the plate. The signal gates of the first version stood 6.7 mV short in the same way, which is probably most of its 8%. Switches of 2 um by 0.13 um load the summer, whose gain fell by 6.9% to 0.1955, and the errors grew to ±74.7 and ±26.2 mV, about 5% of each threshold beyond the gain error. The switches need to be transmission gates, which takes tap and sense lines of both polarities, and the summer load must then be trimmed again. This is not done.
- **The trial makes the modulator 56% slower to simulate.** The outputs testbench at tt (2.675 us) took 510.9 and 515.2 s of analysis at commit fc8e2e8 and 802.6 s with the first version of the comparator with 50 kOhm loads, which has the same device counts as commit 97165df apart from the capacitors. Those are 191, 193 and 300 s per simulated microsecond, all three runs on the same loaded machine. The saved record had 15% more time points, and the rest is the added devices and iterations. The CI allows 10%, so this comparator cannot go into the main line as it is. The three zeroing edges fall in the middle of each phase, where nothing else switches. Fewer devices and a zeroing window that ends on an existing edge are the places to look.

| Flattened modulator | Commit fc8e2e8 | Commit 97165df |
|---|---|---|
| MOS | 1416 | 1484 |
| Resistors (rppd, rhigh, ideal) | 31 | 57 |
| MIM capacitors | 119 | 137 |
| Comparator, MOS and rhigh each | 34, 0 | 43, 6 |

- **Mismatch samples of the offset-cancelled comparator (trial).** Over the 8 mismatch samples at tt the worst threshold error of each sample lies between 62.6 and 90.8 mV (quantizer testbench, schematic, commit 97165df). Against the same commit without mismatch (±74.7 and ±26.2 mV) the samples move no threshold by more than 16.1 mV, where the triode comparator's offsets reached 357 mV, so the stored level removes most of the offset. The rest is probably the plate switches again, since their weak-inversion current depends on their own threshold. The comparator delay is 0.47 to 0.51 ns over the samples and 0.49 ns without mismatch (0.54 ns at commit fc8e2e8), and no code error was found. At commit 29204eb the outputs testbench at ff_cold shows 0 mismatches with a race margin of 0.56 ns (0.60 ns before), and the impulse testbench at tt a wiring error of 0.011 (schematic).

- **Static current of the preamplifiers.** The quantizer testbench draws 133.1 uW at tt against 7.1 uW at commit fc8e2e8, with five comparators (one of them the delay probe). Four comparators and the window generator in the modulator should add about 0.1 mW, which leaves the power row well inside 2.2 mW. This was not run in the whole modulator.

### Second quantizer

Both candidates of the architecture's table were built on the quantizer testbench (schematic): offset-stored
comparators (A), and an active summer with its own OTA, ota2 at half its width and current, summing at a gain of 0.5
onto one virtual ground per set, with the triode comparator at larger input and latch devices (B). A was chosen,
because it meets the threshold budget and B does not, and A adds no CPU to the modulator's records. A's runs are on
the tree of commit 876e0be and B's on commit 2520971 (branch `cand_b`, not merged), all with `signoff sim` outside
CI, one thread a run, with up to ten runs on eight cores. The rows at tt over 8 samples were run again side by side on commit 33655fa (A, the same
quantizer as commit 876e0be) and commit 2520971 (B), four runs each.

| Quantizer testbench | A, offset-stored comparators | B, active summer |
|---|---|---|
| Threshold errors at tt, 64 (4 comparators, 2 sets, 8 samples): rms about zero | 22.7 mV | 118.7 mV |
| The same: σ about each comparator's mean | 22.0 mV | 111.6 mV |
| Worst threshold error of each of the 8 samples | 26.2 to 82.8 mV | 58.5 to 292.7 mV |
| Worst threshold error without mismatch, ss_cold and ff_cold | 6.0 and 2.0 mV | 26.2 and 10.1 mV |
| Held gain at ss_cold, tt (sample 1) and ff_cold | 0.2112, 0.2165, 0.2176 | 0.4953, 0.4868, 0.4790 |
| Common mode at the comparator inputs against the taps' middle | +23.5 and +17.7 mV (ss_cold), +4.1 and -1.9 mV (tt sample 1), -14.6 and -18.7 mV (ff_cold), sets A and B | -85 to -87 mV (ss_cold), -74 to -79 mV (tt sample 1), -69 to -76 mV (ff_cold) |
| Decision delay at ss_cold | 2.10 ns | 1.26 ns |
| Quantizer supply at tt, 8 samples | 57.5 to 60.5 µW | 88.0 to 91.3 µW |
| Code errors on the testbench's 18 samples | none in any run | 1 to 5 in seven of the 8 samples at tt |
| outputs testbench at tt, analysis time | 573.8 s | 589.2 s |

The previous quantizer's outputs testbench took 590.7 s at tt on a lightly loaded machine, so A adds no CPU within
what the two runs can tell.

- **B's comparators still set its thresholds.** The gain of 0.5 divides the comparator offsets referred to V by 2.4
  against the passive summer, and the larger devices a little more, but the worst error of a sample still reaches
  292.7 mV at tt. Sets A and B of B share one bank of comparators, so their thresholds agree within 4 mV, and the
  offsets are the comparators' own. B would need offset storage as well, on top of an OTA that costs 30 to 50 µW and
  a summing phase that settles in 36 to 48 ns of the 47.5 ns phase at the cold corners. B is not merged.
- **A's ladder is cut 3.8% under the held gain.** With taps at 4/19 the comparators tripped about 4% beyond each tap
  step at ss_cold and tt, because the step that the input switches release as p1 falls reaches the latch through the
  preamplifier's 6 ns output pole. A short trim unit at each end of the ladder takes the taps to g = 0.2024. The
  worst threshold without mismatch fell from 22.2 to 6.0 mV at ss_cold and is 2.0 mV at ff_cold.
- **A's budget per contribution.** Referred to V with the held gain of 0.21, the attenuation of 0.50 from the
  summing nodes to the gates and the preamplifier's gain of 5.4 at ss_cold (comparator testbench), the latch's
  offset is multiplied by about 1.8, not divided. From the kit's mismatch data it gives about 10 to 14 mV σ, the
  preamplifier's remainder after offset storage about 11 mV, the 2:1 ratio of the 10 fF units about 3 mV on the outer
  thresholds, the zero switches' charge 2 to 3 mV, and zeroing kT/C about 4 to 5 mV rms by estimate, which no bench
  simulates. Together they are 16 to 20 mV against the budget of 30 mV σ, with at most 6 mV of systematic error.
  These are estimates by reading; the measured spread is in the table above and in the model's
  `threshold_sigma_mv`.
- **The model's offset runs.** Each model run searches the eight thresholds of its corner on the quantizer
  testbench (the systematic part), then runs a comparator offset deck without the summer, once on the plain models
  and once for each of its 20 draws on the kit's mismatch section with the draw's number as the seed. A draw's
  random part is the difference of its thresholds from the plain run's, so the deck's own systematic error drops
  out. The deck searches all eight comparators at once in 870 ns. A 200 ps maximum step gave the same thresholds
  within 0.1 mV as 50 ps at a third of the CPU (15 s against 44 s a run, tt, one draw and the plain run).

### Time-step stops with the offset-stored comparators (open)

The sign-off run on commit 82c86f1, the first with the offset-stored comparators in every bench, stopped with time
step too small in far more simulations than any run before, where one dc record of eight stopped in each of the last
sign-off runs:

| Run | Stop |
|---|---|
| dc, ss_cold, -0.45 FS | 3.3016 us at 2.5 ns and at 2.4 ns, 15.301 us at 2.3 ns: no figure |
| dc, ss_cold, +0.3 FS | 11.602 us at 2.5 ns, 2.9016 us at 2.4 ns, 13.402 us at 2.3 ns: no figure |
| dc, tt, -0.45 FS | 18.85 us at 2.5 ns; ran through at 2.4 ns (0.125% FS) |
| sine, tt | 29.951 us: no tran_sndr and no power |
| reset, ss_cold, release at 450 ns | 550 ns: no figure for that release |
| model, ss_hot | the comparator offset deck of draw 6, 798.76 ns: no sndr and no mismatch_loss at ss_hot |

Every stop but the offset deck's names vrefp, and each falls on or 1.56 ns after a clock edge, as before. The
restart rule brought one record through and lost two at all three steps. Seven dc runs stopped and five of them
were run again from zero, which took the whole run over 100 minutes.

The sign-off run on commit 64cfc78, after ota1's CMFB sets were split between its sides, changed every extracted
netlist, and the stops moved: the dc record at ss_cold and -0.45 FS stopped at 1.2016, 3.3016 and 14.102 us (no
figure), those at ss_cold and ff_cold and +0.3 FS at 14.802 and 2.45 us with 2.5 ns and ran through at 2.4 ns, the
sine record at 4.65 us, and the offset deck at ss_hot in draw 6 as before. The reset runs ran through.

What was run after it, outside CI, on scratch copies of the run's decks (schematic quantizer, extracted first
integrator):

- The offset deck alone, 20 draws at each of the four corners, with and without `rshunt` (152 runs, 26 s each):
  the only stop is the one of the sign-off run, ss_hot draw 6, and that draw runs through without `rshunt` and with
  a 190 ps maximum step.
- The reset deck at ss_cold with release at 450 ns reproduces its stop at 550 ns in 81 s. It runs through without
  `rshunt`, with `rshunt` at 1e11 or 1e13, with a 4.9 ns maximum step and with the trapezoidal method, so no single
  option is the cause: any change of the step sequence moves the stop.
- The same reset deck saving every node shows, at the last point before the stop (550 ns), stack nodes inside the
  dac_driver's standard cells at 1.274 V, 0.19 V over the 1.08 V supply (`xdac.xunit_0_.u_b.u_lo.net3` and
  `xunit_1_`), and at -0.180 V (`xunit_3_.u_a.u_hib.net3`). These are the nodes held only by junction leakage that
  the earlier notes on the dc stops named. No other node of the modulator lies outside the rails by more than a
  microvolt.
- The same reset deck at 21 release times from 400 to 600 ns, with `rshunt` at 1e12 (as configured), 1e10 and
  1e11 (63 runs, one thread each, eight at once): at 1e12 only the release at 450 ns stopped, at 550 ns; at 1e10
  the releases at 560 to 600 ns stopped, all at 550 ns, which is a single case, because those five runs are the
  same simulation until their release; at 1e11 none stopped. A stronger tie therefore does not remove the stop,
  and one deck gives too few independent cases to rank the options.

So the stop is the old one, now met more often. Why the offset-stored comparators make it more frequent is not
known: they add switched floating gates (gp and gn, held by capacitors while zerob is high) and resistor loads. The
next steps are the ones listed before, a realistic leakage path for the standard cells' stack nodes and a
Newton-limiting option or a damped model for the kit's PSP devices, and then a restart rule for the sine and reset
decks as well, or a rule that survives a stop without a whole record of CPU.

- **The offset deck's stop at ss_hot moved away.** Draw 6 of the model's comparator offset deck at ss_hot, which
  stopped at 798.76 ns in the runs on commits 82c86f1 and 64cfc78, ran through in the sign-off run of commit
  b444172. The deck takes the held gain as a parameter, and the held gain now comes from the threshold search at
  a 200 ps step, so the deck and its step sequence changed. This is no mend of the cause, only one more case of a
  stop that moves with the step sequence.

## Layout

integrator1 is drawn by `layout/integrator1.py` around the ota1 cell of `layout/ota1.py`, and `make layout` writes both into `build/layout/`. The 16 sampling units and the 8 CI1 units form two rows of twelve, and a ring of 32 dummy units surrounds them. The upper row reads `ap bp cp cn bn an ap bp cp cn bn an` (a for path A, b for path B, c for CI1, then the side), and the lower row is its point reflection. Every group of four units therefore has its centroid at the centre of the array, so linear gradients cancel between the paths and between the sides, and the array is its own mirror image with p and n exchanged.

The strip between the two rows holds the four switches of each sampling unit beside that unit, and the top-plate and reset switches under the CI1 columns. Its buses run along the strip, on Metal2 for the switch nets and on Metal4 for the plate nets, each plate bus between two grounded Metal4 shields. The MIM sits between Metal5 and TopMetal1, so each top plate leaves through a TopMetal1 tab and a TopVia1 onto Metal5, and each bottom plate through a Via4. The switch wiring stays on Metal1 to Metal4. The dummy plates are bridged in Metal5 and tied to vss at the left end of the strip, so LVS drops them as shorted devices.

ota1 is placed to the right of the array with its top edge 5 um below the lowest bus. Its Metal2 pins are found from their labels each time the layout is drawn, so the script follows ota1 as it changes.

| Port | Where it is labelled |
|---|---|
| inp, inn, vrefp, vrefn, vcmlo, p1, p2, p1d, p1db, p2d, p2db, rst, rstb, vdd, vss | Metal2 buses, left end of the strip |
| outp, outn | Metal4 buses, left end |
| ahi0 to blob3 (the 32 DAC controls) | Metal3 stubs at the gates of their switches |
| vbp, vbn, vcm, p1b, p2b | Metal2 stubs above ota1's pins |

Extracted results of the layout at commit b1a5d91, with ota1 drawn from its script in the working tree of the same time:

| Check | Result | Run |
|---|---|---|
| DRC, kit deck | 0 errors on integrator1 and ota1 | `signoff run signoff/int1.toml --only drc,lvs,pex`, build/work/B/layout_checks |
| LVS | both cells match | the same run |
| Path A against path B | 806.4411 fF and 806.4410 fF, error 0.00001% | `python3 -m measure.capratio build/extracted/integrator1.spice` |
| int1_settle | 30.68 ns at ss_hot, 29.39 at ss_cold, 21.59 at tt, 17.18 at ff_cold (schematic 29.0, 26.0, 22.2, 17.9) | settle1, build/work/B/settle1_CORNER |

The capacitance of a path is the sum over its eight units of each cap_cmim (area and fringe terms of the kit's model at nominal values) and of the extracted wiring capacitance between that unit's top and bottom plate nets. Couplings to other nets are left out.

The layout fault `tests/faults/unit_b_2pct.patch` draws the path B unit bbp0 8.275 um wide. On a patched copy, `make layout` followed by `signoff run signoff/int1.toml --only lvs` fails integrator1 with `xcbp0 is cap_cmim area=65.772 in the schematic and area=67.11 in the layout`, and the clean tree passes.

You can redraw the picture below with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/plot_layout.py` after `make layout`.

![integrator1 with ota1](integrator1_layout.png)

- **Slow settling tail at ff_cold.** With the eight plate buses side by side on Metal4 over the whole array, vgp and vgn coupled by 58 fF, outp and vgp by 38 fF and tbn and vgn by 39 fF. The coupling from outp to vgp works against CI1, and int1_settle at ff_cold read 28.4 ns (schematic 17.9 ns) because the output kept a tail of about 1.1 mV for 20 ns. The same deck with those couplings deleted read 17.4 ns. Each plate bus now runs between grounded Metal4 shields and only as far as its taps, which brings these couplings under 5 fF, and the row reads 17.2 ns.
- **settle1 stopped once at ss_cold.** On the unshielded layout (commit 3e30581) ngspice stopped at 21.7 ns with time step too small at node vrefp, during the supply ramp, the same stop that the dc deck shows at the slow corners. The run on the shielded layout finished. One finish is weak evidence, so watch for this stop when the layout changes.

### ota1

ota1 is drawn by `layout/ota1.py` as rows of the kit's PCells, each row with a channel of Metal4 tracks above it. From the bottom up:

| Row | Devices |
|---|---|
| 1 | Miller capacitors xcc1 and xcc2 |
| 2 | CMFB capacitors, set A's pair on the left, the sense pair xcfa and xcfb in the middle, set B's pair on the right |
| 3 | NMOS CMFB switches, set A left of the middle tap and set B mirrored to its right |
| 4 | nulling resistors, common-mode sense devices and cross-coupled pair |
| 5 | second stage, first-stage current sources, common-mode loads and xm6 |
| 6 | PMOS CMFB switches |
| 7 | second-stage sources with xm7 between them |
| 8 | tail between the CMFB injection devices |
| 9 | input pair, in its own n-well tied to the tail |

The input pair is twelve units of two fingers (8 um each) in the order `ABBAAB BAABBA`, so both halves have their centroid at the middle of the row. An n-well tap splits the row in the middle and ends it on both sides, with a shorted dummy unit beside each tap. LVS merges the units back into xm1a and xm1b, so the schematic keeps one device a side. Every other pair is mirrored about the vertical centre line. Every transistor row has taps (ntap1 1 um wide) at both ends and between its groups, so no device is more than 20 um from a tie (LU.a, LU.b).

Each terminal rises on a Metal3 stub (Metal5 for a capacitor plate) to its net's track above the row. The tracks of a net meet on a Metal3 trunk to the left or right of the rows, and each port's trunk jogs on Metal4 to a 1 um Metal2 pin on the top edge. The pin is labelled with text on Metal2 pin (10/2), the layer that Magic's extraction reads as a port. Four things in the script matter electrically, so keep them when you change it:

- At the pins, a supply jog runs between each input and the output on its side, because inp to outp is a non-inverting path (see the loop1 note below).
- The clock trunks and tracks come last, away from cmo, cmi, vcm and the bias lines. The first order put 12 fF of clock coupling onto cmo and as much onto vcm. With the clocks moved out and a wider pitch at the pin jogs, the common-mode phase margin at ss_cold rose from 66.4 to 68.4 degrees (loop1, extracted, layouts of commits 4469a64 and c18f7c2).
- A shield tied to vss runs between the CMFB trunks and the clock trunks, and between the jogs of cmi and p1 and of vcm and p2 (see the section on clock coupling below).
- Each CMFB set keeps to one side of the rows, and its shared plate (sac, sbc) runs beside no output plate. In the trunk columns sac lies between vbn and cmi and sbc between vbp and cmo. In the channel tracks the two shared plates lie above vcm with cmo between them, where the nearest tracks belong to the other set, and a vss track over vbn keeps the outputs off the bias line of the first-stage sources (see the entry on the common-mode margin in p2 below).

Results on the extracted ota1 (layout script at commit d0f7a94, loop1 with the extracted netlist in the run folder's deck):

| Check or row | Result | Run |
|---|---|---|
| DRC, kit deck | 0 errors | `signoff run signoff/int1.toml --only drc,lvs,pex`, build/work/A/final_checks |
| LVS | 53 devices and 15 ports match | the same run |
| Wiring capacitance | 634.7 fF (inp 30.2 fF, inn 27.5 fF) | the same run |
| ota1_gain | 57.59 dB at ss_hot, 59.57 at tt, 59.56 at ss_cold, 61.54 at ff_cold (schematic 57.6 dB worst) | loop1, build/work/A/final_loop1_CORNER |
| ota1_pm | 68.4 deg at ss_cold, 70.65 at tt, 69.66 at ss_hot, 70.23 at ff_cold (schematic 71.6 deg worst) | the same runs |

The worst phase margin is the common-mode loop's at every corner. The differential loop keeps 77.4 to 84.9 degrees.

- **Sources shorted to drains in every PMOS switch.** The kit's pmos PCell draws each Metal1 strip twice, so taking every other Metal1 shape as a source gave both strips to both nets. The script now merges a PCell's shapes before it counts the strips.
- **Metal1 and Metal2 area errors (M1.d, M2.d).** The via landing on a 0.3 um switch strip and the drain bar of a two-finger unit, which has one drain strip, were under 0.09 and 0.144 um². Both landings are now longer.
- **loop1 refused the differential loop ("phase leads by 257 degrees").** The pin jogs of outp and inp ran side by side, and so did those of outn and inn (5 to 6 fF each). That capacitance closed a positive loop from each output to the OTA's own non-inverting input, which the bench keeps when it breaks the loop at the output. The voltage-injection ratio then gained 180 degrees between 100 Hz and 100 kHz instead of dipping by 35, the mark of an open-loop pole in the right half plane, and the phase at crossover read a full circle ahead. vss and vdd now run between each input and its output, and the coupling is 0.01 fF.
- **LU.a at the middle of the input pair row.** With a dummy unit at each end, the middle of the row was more than 20 um from an n-well tie. A tap now splits the row, with dummies beside it.
- **Common-mode margin under 60 degrees with set B across the outputs.** loop1 held p1 high only, so no row saw set B in use. With p2 high at ss, 1.08 V, -40 C and bcs passives, the extracted ota1 read 59.67 degrees, against 62.82 with p1 high. The shared plates ran beside the other set's output plates in the trunks and tracks, so sbc coupled 19.9 fF to sbn and sac 18.8 fF to sbp. With set B in use that joined cmo to outn alone and unbalanced the common-mode sense. loop1 now holds each phase in turn, and the generator keeps each set to one side with its shared plate beside no output plate (the fourth point above). sac now couples 1.30 and 2.50 fF to sap and san, and sbc 1.14 and 0.98 fF to sbn and sbp. loop1 at that crossing reads 61.78 degrees in p1 and 63.07 in p2 (`signoff sim` of the crossings configuration, commit caba993, extracted). Two of the attempts on the way bear on any later change. Drawing a set's three tracks to one span balanced the couplings at 22 fF each, but that grew the switched capacitors by as much, and the margin fell to 54.7 degrees. Moving cmo and vcm away from vbn put outp beside vbn in the switch rows (19.9 fF), which alone cost 3.4 degrees, hence the vss track over vbn.

### ota2

ota2 has ota1's devices at other sizes, so both are drawn by one generator, `layout/ota.py`. `layout/ota1.py` and `layout/ota2.py` only give their device, resistor and capacitor tables, their rows and their trunk and track orders. The rows, the trunks, the pin order and the shield are the same as ota1's. The generator reproduces ota1's GDS exactly (KLayout XOR of the GDS before and after the split, no differences).

The input pair is six units of two fingers (8 um each), three a side, in one row `ABBAAB` between two shorted dummy units and two n-well taps. Three units a side cannot share one centroid in a row. One group leaves a third of a unit pitch between the centroids, which is less than any split of the row about a middle tap, and the row is short enough for LU.a without that tap.

Results on the extracted ota2:

| Check or row | Result | Run |
|---|---|---|
| DRC, kit deck | no violation | `signoff run` of a configuration with ota2 alone, `--only drc,lvs,pex`, commit 5f95555 |
| LVS | 53 devices and 15 ports match | the same run |
| Wiring capacitance | 595.4 fF | the same run |
| loop2 at tt, extracted ota2 | phase margin 77.01 deg (differential 77.01, common mode 84.03), gain 59.31 dB | `signoff sim` of loop2 at commit 5f95555, with ota2's layout added to the modulator's configuration |
| loop2 at tt, schematic | phase margin 79.77 deg (differential 79.77, common mode 85.29), gain 59.31 dB | `signoff sim signoff/dsmod.toml loop2 --corner tt`, commit 5f95555 |
| DRC, LVS, wiring after the CMFB sets were split between the sides | no violation, 53 devices and 15 ports match, 647.8 fF | `signoff run signoff/int1.toml --only drc,lvs,pex`, commit caba993 |
| loop2 holding each phase in turn, ss, 1.08 V, -40 C, bcs passives, extracted ota2 | common mode 70.38 deg in p1 and 71.46 deg in p2 (the previous drawing 69.96 and 62.09), differential 77.27 deg | a scratch copy of loop2 with loop1's phase sources and control, `signoff sim` of a scratch configuration that adds ota2's layout to the crossings configuration, commit caba993 |
| the same at tt | common mode 85.70 and 86.50 deg (before 84.03 and 77.98), differential 75.49 deg (before 76.57) | the same runs |

The modulator's configuration still simulates ota2's schematic. The first integrator's configuration lists ota2 with
its layout, so settle1 there simulates the extraction.

### bias

`layout/bias.py` draws bias in five rows: the NMOS mirror units with the follower sink, the replica and the
follower, the PMOS mirror units in one n-well, the four rppd divider segments as straight PCells, and the 2 pF
decoupling capacitor. The units of each mirror sit side by side in one orientation. The device helpers (transistor,
tap, rppd, cmim and their landings) are in `layout/draw.py`, and the rows, tracks, trunks and pins come from the
OTAs' row generator `layout/ota.py`, given bias's own ports and trunk order and no shield. ota1, ota2, integrator1
and bias are the same geometry as in the sign-off run of commit f0a2392 after both moves (KLayout XOR, no
differences).

DRC, LVS (15 devices and 6 ports) and extraction (189.4 fF of wiring) passed at the first build, commit 214c226.
loop1 at tt reads 59.57 dB and 70.62 degrees with the extracted bias, against 59.57 dB and 70.64 degrees with the
schematic (`signoff sim` of loop1 at commit 214c226, on signoff/int1.toml with bias's layout added and as it was), and vcmlo
sits at 0.2985 V in both. The modulator's configuration still simulates bias's schematic.

### summer (first drawing, not in the design)

A first drawing of the summer is kept on the branch layout-summer (commit fd014da), with `layout/summer.py` and the
summer's schematic without its wire estimates. Each tile is one sampling capacitor with its input gate and its reset
gate, the four tiles of a summing node are joined by a TopMetal1 bar above the switches, the n side mirrors the p
side, and sp and sn rise through the middle. DRC, LVS (140 devices and 17 ports) and extraction (2018 fF of wiring)
pass there. It is not merged, for two reasons found in its first runs.

- **Summing nodes at eight times their estimate (open).** The extraction puts 23.1 to 23.6 fF on each summing node
  against the 3 fF estimate, 15 fF of it to vss, 6.4 to 6.8 fF on each bottom plate against 2 fF, and 22.4 and
  25.6 fF on sn and sp against 5 fF. The first mismatch sample of the quantizer testbench at tt reads a held gain
  of 0.1526 against the ladder's 0.2099, 27% low, and a memory of -4.3e-3 (`signoff sim` of the quantizer bench
  with the drawn summer, commit fd014da, one sample). The summer's load and the ladder's taps must be cut again
  for the drawn node capacitance, and the loss of gain is larger than the added capacitance alone explains, which
  is not understood yet.
- **The schematic without the estimates moves too.** The same sample with the schematic and no estimates reads a
  gain of 0.2212, 5.4% high, so drawing the summer changes the modulator's quantizer in every configuration. That
  needs a sine record before a CI run, and it waits for the trim above.

## Routed logic

`make flow` places and routes clockgen, dac_driver and output_logic on ORFS with the slow and fast Liberty corners, and writes each as a subcircuit with one grounded capacitor per net from OpenRCX. clockgen and dac_driver come back with exactly their synthesised cells (33 cells and 136 MOS, 34 cells and 132 MOS). output_logic grows from 24 cells and 452 MOS to 36 cells and 532 MOS, with four clock tree buffers and eight hold buffers on the code inputs, whose minimum input delay is 0.

Figures of the clockgen bench at commit dcc5f2a, on the routed netlists with their extracted wire loads (build/flow) and on the synthesised netlists without them (build/logic):

| Figure | ss_cold routed | ss_cold synthesised | ff_cold routed | ff_cold synthesised |
|---|---|---|---|---|
| Gap | 2.570 ns | 2.531 ns | 1.261 ns | 1.246 ns |
| Bottom-plate delay | 0.423 ns | 0.411 ns | 0.181 ns | 0.176 ns |
| Integration window | 46.95 ns | 47.04 ns | 48.55 ns | 48.58 ns |
| DAC delay after p2d | 1.820 ns | 1.673 ns | 0.581 ns | 0.527 ns |

- **Routed logic drawn into the first integrator's configuration, then taken out.** Listed with the GDS that the
  flow writes and matched against the same cells without the wire loads, clockgen and dac_driver passed LVS (136
  devices and 15 ports, 132 devices and 40 ports), and Magic found 256 fF and 233 fF of wiring against 46.5 fF and
  154.8 fF of OpenRCX wire loads, because it also extracts the metal inside the kit's cells. settle1 at tt read
  22.47 ns with that extraction against 22.74 ns with the flow's wire loads (`signoff sim signoff/int1.toml settle1
  --corner tt`, commit b5f2ae0). But the row's schematic runs then simulated the logic without any wire load, and
  in the CI run of commit 478bbc6 the ss_cold run stopped at 23.5 ns in the supply ramp with time step too small at
  vrefp, so the configuration failed. The logic is back in that configuration as routed with its wire loads and no
  layout, as in the modulator's. It can be drawn there once the summer is, with the schematic runs shown to finish.

- **Supplies left open on the held cells.** global_connect skips cells marked dont_touch, so the supply grid had no pins to reach. The keep script now connects VDD and VSS before it marks the cells, and marks the signal nets before the supply nets exist.
- **Clock tree builder cut the held clock net (ODB-0370).** clockgen's clock reaches no register, so its stage replaces clock_tree_synthesis with a message.
- **Supply stripes wider than the core (PDN-0185).** The platform's TopMetal stripes need a core wider than these blocks. Their grid is the ring and the Metal1 rails.
- **ORFS stages failed under make -j3 (missing 2_1_floorplan.sdc).** The flow target runs ORFS outside the job server, one stage at a time.

- **Setup missed in the DAC driver after routing.** The first routed dac_driver missed setup by 0.157 ns at the slow
  Liberty corner (1.08 V, 125 C, 5% derate): a late code edge passes the four interlock gates of a unit (nand3_1,
  inv_1, nor3_1, inv_1), each into about 40 fF of switch gates, in 2.16 ns against the 2 ns budget. The two
  inverters of each unit are now inv_2, which gives a setup slack of +0.089 ns with the same transistor count
  (`signoff sim signoff/dsmod.toml flow`, routed, this commit). At ss_cold the clockgen bench on the routed netlists
  reads the DAC lo control 1.67 ns after p2d, against 1.82 ns before.

## Output registers in the whole modulator

The outputs bench simulates dsmod whole, the output registers included (442 MOS more than the core), from a reset release in the middle of p1 for 2.2 us.

- **Timestep too small at ff_cold.** With the 2.5 ns maximum step of the dc deck, the ff_cold run stopped at 550 ns, the first rising clk edge after release, naming vrefp (the same stop with the release at 450 ns). ngspice had stepped 2.5 ns up to 549.1 ns, landed on the clock breakpoint at 550 ns and could take no step after it. The same deck cut to 600 ns ran through with the core alone in place of dsmod, and with a 1 ns maximum step, so the outputs deck now takes at most 1 ns a step. It costs about a quarter more CPU over the first 600 ns (123 s against 98 s to the stop).

## Clock coupling in the drawn first integrator

With integrator1 and ota1 simulated from their extraction, the reset row read 65.1, 66.2 and 59.6 mV for releases at 450, 475 and 525 ns (reset bench, ss_cold, extracted layout of commit b13fa1c). The schematic integrator reads 9.7, 9.2 and 11.1 mV. This section closes the two open entries on the extracted first integrator above.

### Finding the couplings

Groups of couplings were deleted from a copy of the extracted integrator1 in the reset bench's run folder, and the deck was cut at 420 ns, while reset still holds. The table gives x1's common mode averaged over 300 to 400 ns (ss_cold, release at 450 ns, extracted layout of commit b13fa1c). Each run took 56 to 79 s of CPU.

| Couplings from the clock, phase and reset lines deleted | Count | x1 common mode |
|---|---|---|
| none | 0 | 0.5486 V |
| onto every other net | 263 | 0.5924 V |
| onto inp and inn | 15 | 0.5486 V |
| onto the virtual grounds, outputs and top plates | 66 | 0.5486 V |
| onto vcmlo | 8 | 0.5486 V |
| onto ota1's first stage, mirror, zero resistors, vbp and vbn | 22 | 0.5487 V |
| onto the bottom plates, vrefp and vrefn | 48 | 0.5486 V |
| onto cm, the six CMFB capacitor nets and vcm | 32 | 0.5923 V |
| onto cm | 4 | 0.5483 V |
| onto vcm | 4 | 0.5486 V |
| onto sap, san, sbp and sbn | 16 | 0.5492 V |
| onto sac and sbc | 8 | 0.5933 V |
| from p1 and p2 onto sac and sbc | 4 | 0.5972 V |

The whole shift comes from four couplings, mostly 2.75 fF from p1 onto sac and 3.30 fF from p2 onto sbc. Note that the entry above, which found no change when the couplings onto the common-mode nodes were removed, did not hold on this netlist. sac and sbc are the shared plates of the CMFB's switched capacitors. Each is connected to cm during one phase and to vbn during the other, so a phase edge that arrives while the plate floats is kept, and the next transfer hands that charge to cm. The CMFB balances it by moving the output common mode, here by 44 mV. In the layout, the Metal3 trunks of sac and sbc ran beside those of p1 and p2, 1 um apart, over most of the height of ota1.

### Changes to the drawing

| Attempt | Change | Result |
|---|---|---|
| 1 | ota1: a shield tied to vss between the CMFB trunks and the clock trunks on each side, continued as a Metal4 jog between cmi and p1 and between vcm and p2 | x1 common mode 0.5922 V (short deck), DRC and LVS clean |
| 2 | integrator1: inp runs between vrefp and vdd, inn between vss and vrefn, vcmlo at the edge of the buses | 0.5922 V (short deck), reset at 475 ns 20.8 mV, the rest of that run stopped for attempt 3 |
| 3 | integrator1: the p2 bus moved up beside p1, so that the phase risers of the top-plate switches no longer cross the plate buses down to the lower group | the results below (commit e755206) |

The largest couplings before (commit b13fa1c) and after (commit e755206), from the extraction of `signoff extract signoff/int1.toml`:

| Coupling | Before | After |
|---|---|---|
| p1 to sac, p2 to sbc | 2.75, 3.30 fF | 0.73, 0.44 fF |
| p1 to cm | 2.74 fF | 0.52 fF |
| p1db to inp, p2d to inn | 27.3, 26.9 fF | 2.38, 4.08 fF |
| p2 to vcmlo, p1 to vcmlo | 4.15, 1.65 fF | 1.63, 1.78 fF |
| p2 to vgp and vgn | 1.84 and 1.74 fF | 0.69 and 0.69 fF |
| p2 to outp and outn | 1.19 and 1.42 fF | 0.68 and 0.83 fF |
| all clock, phase and reset lines to signal nets (supplies left out) | 151.6 fF | 87.7 fF |

What remains onto sac, sbc and the other CMFB plates (0.1 to 0.8 fF) sits inside the switches, where the gate bar of a 0.13 um device passes its drain, and each phase there is nearly matched by its complement. The inputs still see 4.1 to 4.8 fF from p1d and p2d, mostly in the input switches themselves, and inp takes 1.6 fF more than inn from p1db and p2db. The reset lines couple more onto outn and vgn (0.93 fF) than onto outp and vgp (0.07 and 0.50 fF), because each reset switch is a single device between the two sides. They switch once, at release, and the kick is under 1 mV on the virtual grounds.

### Results on the extracted layout of commit e755206

| Check or row | Result | Command | CPU |
|---|---|---|---|
| DRC, LVS, extraction | both cells clean, matched and extracted | `signoff run signoff/int1.toml --only drc,lvs,pex -j 1` | |
| unit_b_2pct | caught by LVS (xcbp0 area 67.11 against 65.772) | `signoff run signoff/int1.toml --only faults -j 1` | |
| reset_release_cm | 25.4, 20.8 and 20.5 mV at 450, 475 and 525 ns (limit 50) | `signoff sim signoff/dsmod.toml reset --corner ss_cold -j 1` | 175, 177, 165 s |
| ota1_gain, ota1_pm | 59.55 dB, 68.41 deg at ss_cold; 59.57 dB, 70.64 deg at tt | `signoff sim signoff/int1.toml loop1 --corner CORNER -j 1` | about 3 s each |
| int1_settle | 31.04 ns at ss_hot (limit 40) | `signoff sim signoff/dsmod.toml settle1 --corner ss_hot -j 1` | 57 s |
| int1_paths | 0.0022 to 0.0433% over 8 samples at tt (limit 0.5) | `signoff sim signoff/dsmod.toml paths --corner tt -j 1` | 61 to 76 s a sample |
| cap_ratio | 0.00003% (path A 806.4418 fF, path B 806.4413 fF) | `signoff sim signoff/dsmod.toml capratio --corner tt -j 1` | |

The shield added two trunk pitches and one jog pitch to ota1, which became 89.1 x 134.3 um (11,973 um², from 11,618), and integrator1 with ota1 51,607 um² (from 50,959). Splitting the CMFB sets between the sides later took ota1 to 89.1 x 137.9 um (12,294 um²) and integrator1 to 52,595 um² (`signoff run signoff/int1.toml --only drc,lvs,pex`, commit caba993).

The reset row still reads about 10 mV more than the schematic, from integrator2's virtual grounds. It is not clock coupling: on the 700 ns cut of the same deck, integrator2's virtual-ground common mode over 600 to 700 ns is 16.7 mV above vcmlo with the extraction of commit e755206, 17.9 mV with every remaining clock coupling deleted from it, and 8.5 mV with the schematic integrator1, while x1's common mode is 0.591, 0.589 and 0.592 V.

The same cut locates the rest. Deleting the 148 couplings of the DAC control lines leaves integrator2's virtual-ground common mode at 16.7 mV, and deleting the 359 couplings between signal nets of the strip and the array gives 16.4 mV. Deleting the 128 couplings between signal nets that touch ota1's own nets (supplies and clocks left in) gives 7.7 mV, as low as the schematic. The largest of those are 19.9 fF from sbc to sbn, across xcsbn, and 18.8 fF from sac to sbp, between the two sets of the switched CMFB, 18.2 and 17.0 fF from vgp and vgn to the tail, and 13.9 fF from cm to vbn. x1's average common mode moves by only 1.4 mV between these runs, so the difference reaches integrator2 through x1's common mode at the sampling instants. Deleting only the two largest brings it to 11.8 mV, and deleting the tail, cm to vbn, cm to vcm and cm to vbp couplings instead gives 18.5 mV. The wiring around the CMFB capacitors is not balanced between the halves: sbn to sbc adds 19.9 fF across xcsbn, while sap to sac adds 5.1 fF across xcsap, san to sac 0.75 fF and sbp to sbc 0.96 fF, and the cross couplings are 18.8 fF from sac to sbp against 5.7 fF from san to sbn. A difference between the two halves of a set turns x1's differential swing into a common-mode error at the sampling instants. The row is met with this margin, so the CMFB capacitor row was left as drawn. Drawing that row as a mirror image about its centre, so that each half sees the same neighbours, is the next step if the margin is needed. Since then the CMFB sets have been split between the sides of ota1 for the common-mode margin in p2 (ota1 above), which brings each of these couplings under 3 fF.

## Model

- **Comparator offsets left out of the model's rows.** The model bench uses the ideal quantizer thresholds, since
  the quantizer bench's mismatch samples are not run at every corner by the model. `tools/comparator_offsets.py`
  draws the four offsets from a normal distribution, referred to V, with the model's tt parameters of the extracted
  first integrator, 8 draws of 16384 samples at -3 dBFS (model). The median SNDR is 65.5 dB with no offsets,
  65.2 dB at 15 and at 30 mV sigma, 64.0 dB at 60 mV and 61.0 dB at 100 mV, where the lowest draw reads 48.1 dB.
  The quantizer bench puts today's comparators near 100 mV sigma, so the comparator is the first circuit to mend.
- **The settling tail is no single pole.** settle1's full-scale steps show a switch kick in the first 2 ns and a
  small ring near 0.1%, so a straight-line fit of the log error found too few points. The model instead takes the
  mean slope from 90% to 10% of the step as the slew rate and solves for the time constant that reaches 0.1% at the
  measured settling time after slewing: 82 V/us and 2.58 ns at tt (model bench, extracted integrator1).
- **The dc record at ss_cold and +0.3 FS runs through.** On the drawn integrator of the layout with the shielded
  clock wiring, the record that stopped at 2.45 us now reaches its end: 0.125% FS, the model within 0.125% FS, 3397 s
  of CPU (`signoff sim signoff/dsmod.toml dc --corner ss_cold`, commit 9ab96a0's modulator configuration). No
  option was changed for it. A finish of this chaotic record is weak evidence, so the cause named above stays a
  suspect.
- **The dc stop moved to tt.** In the sign-off run of commit d2caf70 the record at tt and -0.45 FS stopped at
  4.75 us with time step too small at vrefp (step 3e-21 s), while both ss_cold records, which stopped on the
  earlier layout, ran through. The stop follows the circuit from one record to another, so it is a convergence
  trouble of these long records and not a corner of the design. It stays open.
- **A stopped record started again from zero.** The transient decks run their record in tenths with `stop when`
  and `resume`. When ngspice stops an analysis with time step too small, the next `resume` does not fail but starts
  a new analysis from time zero, so a stopped record ran on for hours. In the sign-off run of commit d2caf70 the
  sine record at tt stopped at 5.35 us, started again, and then stopped at 16.05 us three times in a row, which is
  why it had reached only six of its ten tenths after 100 minutes. The dc record at tt and -0.45 FS stopped at
  4.75 us and then ran a whole second record, so that run cost twice its CPU. The sine, dc and outputs decks now
  check after every tenth that the analysis reached the end of that tenth, and otherwise print where it stopped and
  quit without writing data, so the bench fails at once.
- **The sine stop at 5.35 us is a NaN in the Newton solution.** The sine deck at tt, cut into single runs of commit
  e328694's netlist (extracted first integrator), stopped at exactly 5.35 us in every run with the default
  settings, with the KLU solver, and with a Newton current tolerance of 100 pA. With `set ngdebug`, the same kind
  of stop in the dc deck (tt, -0.45 FS, 4.75 us) reports node vrefp as NaN in the failed iterations, and every
  device current reads NaN after the stop. The step therefore collapses because the solution has turned NaN, which
  no smaller step mends, and vrefp is named only because it is the first node that the convergence test reads. The
  resistors are not the source: with every rppd (ladder, bias, ota2 and ota1's zero resistors) replaced by a linear
  resistor of the same nominal value, the record still stopped at 5.35 us. More Newton iterations a step (`itl4`,
  40 in the configuration) are no mend either: 300 stopped the dc record at 4.75 us and the sine record, run in
  tenths, at 5.35 us, and 100 in a single run got past 5.35 us but stopped at 16.05 us, the point where the record
  that had started again from zero stopped three times. What passes a stop is a change of the step sequence before
  it. Tying the r3_cmc thermal node to the body, a single run ended at 5.36 us instead of 16.6 us (a stop command
  sets a breakpoint), and running the dc record in one piece instead of tenths each got past the stop they were
  tried on. The stop is rare, it moves with the step sequence, and its source inside the kit's compiled models is
  not found.
- **The sine deck takes at most 4.85 ns a step.** Five whole sine records at tt were started side by side on commit
  e328694's netlist, the netlist of the sign-off run of commit 298a0e0: 5 ns stored from 1.6 us and from 1.0 us, 4
  ns, 4 ns stored from 1.6 us, and 2.5 ns. Both 5 ns records stopped at 5.35 us, because storing from a later time
  changes nothing before it (0 mV on x1 and the same codes over 2.5 us at tt and ss_cold). The 2.5 ns record and
  both 4 ns records ran past 5.35 and 16.05 us and were ended between 21 and 37 us to free the machine. Half of the
  simulated time is crossed at the maximum step, so the record's CPU grows as that step shrinks: at 4 ns the sine
  record of the sign-off run took 11 minutes a tenth against 9 at 5 ns, which puts the CI over its bound. Three
  records at 4.75, 4.85 and 4.95 ns followed. The 4.95 ns record stopped at 15.75 us, and the 4.75 and 4.85 ns
  records ran to their end with 64.53 and 62.95 dB and 0.846 mW each, in 6456 and 6419 s of CPU on the loaded
  machine. The deck takes 4.85 ns, the largest step tried that ran the whole record through, chosen by its step and
  not by its SNDR. The two figures are two draws of the same 1024-sample estimator. The committed deck, with the
  fixed tenths loop below, reproduced the first two tenths of the 4.85 ns record (0 to 10.58 us, past the 5.35 us
  stop) byte for byte. Against 5 ns, 4.85 ns moved x1 at the sample instants of a 2.5 us record by at most 0.0022 mV
  at tt (48 instants) and 0.037 mV at ss_cold (47 instants), with the same codes from reset release (39 and 38).
  That ss_cold record itself stopped at 2.45 us, so the stop remains at the slow corner for any deck that runs
  there. This does not remove the cause, and a change of the circuit or of the deck can bring a stop back.
- **Every node was stored in the transient records.** The tenths loop of the sine, dc and outputs decks cleared its
  last stop with `delete all` before each tenth, the first included, and `delete all` also drops the deck's `.save`
  list, so each run started without one and ngspice stored all 3299 node voltages and branch currents. The sine
  record held 4.0 GB at 37 us and each dc record about 2.2 GB. In the sign-off run of commit 298a0e0, with two
  trial sine records running beside it on the same 24 GB machine, the kernel's out-of-memory killer ended the sine
  record after seven tenths (exit code -9). The loop now clears the stop only before a resume, once the run has
  begun with the `.save` list in force. Over a 1 us record in tenths at tt the fixed deck wrote a byte-identical
  `sine.txt` and the same power, with a peak of 85 MB against 188 MB, and the outputs bench at tt (`signoff sim`,
  fixed loop) wrote the same `outputs.txt` as the sign-off run of commit 298a0e0, byte for byte. On an otherwise
  idle machine the 1 us test record took 141 s of CPU with the fixed loop and 153 s with the old one.
- **The long records loosen their time-step control after the start-up.** In 2.5 us of the sine record at tt
  (commit e328694's netlist, 4.85 ns), 9 in 10 steps fall in the 5 ns after a clock edge, at 10 to 100 ps, where
  the truncation-error control sets them. The maximum step sets the rest, which cross half of the simulated time.
  Device evaluation takes 86% of the CPU (`rusage all` over 0.6 us), and the KLU solver saved only part of the 11%
  spent in factoring and solving, with the same 12858 iterations, so the number of steps is what has to fall.
  Scratch copies of the sine deck were run for 2.5 us and compared with the configuration's tolerances (reltol 1e-4,
  trtol 30) at x1's sample instants and in the codes from reset release. Loosened over the whole record, reltol
  2e-4 moved x1 by 0.092 mV at tt but by 0.41 mV at ss_cold, with 4 of 38 codes changed there, and trtol 45 and 60
  did the same (0.27 mV and 4 codes at ss_cold). reltol 5e-4 moved x1 by 0.29 mV at tt, and reltol 1e-3 gave a code
  that was no thermometer code. The ss_cold offset arises between 0.3 and 0.45 us, in the start-up, and stays
  constant after it. Runs that kept the configuration's tolerances to 1 us and loosened them there (the `option`
  command between two parts of the analysis) were compared over 3.2 us, 53 codes and 2.2 us after the change:

  | After 1 us | tt, 4.85 ns: max x1 change, iterations | ss_cold, 2.5 ns: max x1 change, iterations |
  |---|---|---|
  | unchanged (reference) | 0 mV, 70313 | 0 mV, 74083 |
  | reltol 2e-4 | 0.038 mV, 58430 | 0.0095 mV, 62977 |
  | reltol 2e-4, trtol 60 | 0.036 mV, 50822 | 0.022 mV, 53991 |
  | reltol 3e-4, trtol 60 | 0.037 mV, 45417 | 0.048 mV, 50353 |
  | reltol 5e-4, trtol 60 | stopped at 3.05 us (time step too small at vrefp) | 0.067 mV, 46270 |

  Every code was the same, and tt with the dc deck's 2.5 ns step and reltol 2e-4 with trtol 60 moved x1 by 0.029 mV
  (71074 against 51771 iterations). The first microsecond takes about 21400 iterations at tt, so reltol 2e-4 with
  trtol 60 saves about 40% of the iterations after it. The sine and dc decks now change to these two tolerances at
  1 us. The outputs, reset and short block decks keep the configuration's tolerances, because their figures are
  times and voltages that the tolerances can move. A looser control also changes the step sequence, so whether the
  whole records run through is shown only by the sign-off run. In the sign-off run of commit aab7900 the sine
  record ran through in 4039 s of CPU with 63.43 dB and 0.846 mW, and the dc records took 2618 to 2725 s. The dc
  record at tt and -0.45 FS, which had stopped at 4.75 us, ran through with 0.125% FS, and the record at ss_hot and
  +0.3 FS stopped instead, at 20.65 us. The stop still moves with the step sequence, and dc_function stays open.
- **A stopped dc record runs again with another maximum step.** The dc bench runs its record with the 2.5 ns
  maximum step, and when ngspice stops short of the end it runs the whole record again from zero at 2.4 ns, and
  after a second stop at 2.3 ns. A third stop fails the bench. The same rule holds at every corner and input, the
  log prints it and every stop, and the bench reports the number of runs again as `restarts` and the CPU of every
  run in `cpu_s`. A shorter maximum step moves every step that the maximum sets, about half of the simulated time,
  so the stop, which follows the step sequence, does not come back at the same place. Restarting only the stopped
  segment was tried first and is not possible with ngspice 45 here. `snsave` writes the state, but the first
  `resume` after `snload` ends in a segmentation fault whenever the circuit has `rshunt`, which the configuration
  sets for every simulation. A three-element RC deck shows it: it resumes after `snload` without `rshunt` and
  crashes with `.option rshunt=1e12`, also when the option is set to 0 after the load. A restart from zero needs no
  saved state, so every node, the stack nodes in the standard cells and the floating plates included, starts as in
  an unbroken record. Its cost is the CPU of the stopped run, up to a whole record.
- **The restart step checked against the first.** `tools/dc_check.py` ran the dc record at -0.45 FS whole with
  the 2.5 ns and the 2.4 ns maximum step side by side, at tt and at ss_cold, on commit 3e6de45 (the schematic
  triode quantizer, the extracted first integrator and the routed logic, outside CI). Neither record stopped. x1
  differed by at most 0.0094 mV at tt and 0.020 mV at ss_cold over 401 sample instants, and all 400 codes were the
  same at both corners. A record run again at 2.4 ns is therefore the same record within the 0.2 mV bound. The third
  step, 2.3 ns, was not checked. The CPU of
  the four records was 1677 to 1761 s each, with up to ten runs on eight cores.
- **The stopped record with the offset-stored comparators.** The record at ss_hot and +0.3 FS, which stopped at
  20.65 us in the sign-off runs of commits aab7900 and f0a2392, ran through at its first step of 2.5 ns with the
  offset-stored comparators (`signoff sim` of the dc bench at ss_hot, input +0.3 FS, on commit 7a1b202, outside CI,
  alone on the machine): `restarts = 0`, error 0.125% FS, agree_pct 0.125, 1907 s of CPU for the record. The new
  comparators change the step sequence, so this says nothing about the cause of the stop, and the restart rule
  stays for the records that may stop again.

## Sign-off time

- **The sign-off run took 192 minutes.** `.ci/run` on commit 64cfc78 took 11544 s on eight cores, and CI stops a run
  at 7200 s. Three causes were found in its logs. Each corner simulated the same block runs three times, in the
  model bench and in both dc runs, and each dc record began only after them. The quantizer's threshold search, the
  longest block run, took 278 s alone at tt with the bench's 50 ps maximum step and 1538 s inside that run. The
  planted fault fs2_uncrossed ran three of its four model runs at once and the fourth after them, 2629 s after the
  spec check. The times that ngspice prints are elapsed times, not CPU: settle1 at ss_hot took 64 s alone, 77 to 80 s
  with eight copies at once and 151 to 160 s with sixteen (scratch copies of that run's deck), so sixteen runs on
  the eight cores do the same work as eight, each at half speed, and the "1.6 to 1.8 times the CPU" read from that
  run was this sharing.
- **Mend.** Each block run is now kept in `build/blocks` under a digest of its deck, the contents of the project
  files that it includes and ngspice's version and start-up file, and a later run at the same corner waits on a
  lock and copies the first run's files. The dc bench gives its block runs the corner's header without the dc input,
  so both dc runs and the model bench share them, and it runs its record first and reads the model after it. The
  quantizer bench and the search take a 200 ps maximum step. `.ci/run` gives the modulator sixteen runs at once.
- **A shared run must not run at a lower priority.** In a CI run of commit a22f920, stopped by hand, both dc runs at
  ff_cold waited on the model bench's quantizer search, which ran at nice 10 beside fifteen runs at nice 0 and had
  3 minutes of CPU after 23. Every block run now runs at normal priority.
- **The 200 ps step checked against 50 ps.** Scratch copies of the quantizer decks of the run on commit 64cfc78 were
  run with a 200 ps maximum step. The held gain moved by at most 0.01% at the four corners, and the thresholds of
  mismatch samples 1 and 4 by at most 0.05 mV (worst error 26.23 to 26.20 mV and 82.76 to 82.74 mV). Without
  mismatch, three thresholds within 2 mV of the ideal fell on the other side of the search's last step, 4 mV away
  (tt threshold 0 from +2.0 to +6.0 mV, ff_cold thresholds 1 and 2 of set A from -2.0 to +2.0 mV), which is the
  search's resolution. The decision delay moved by 0.5% on the two samples and by 0.14 ns at tt without mismatch,
  where the changed near-tie put another decision among those it reads. The same change on the comparator offset
  deck, from 200 to 500 ps, moved a threshold by one search step (3.9 mV) in four of six draws, so that deck keeps
  200 ps.
- **Result.** The sign-off run of commit b444172 (`.ci/run` in a fresh clone with an empty HOME) took 84 minutes
  (5058 s, 509 CPU-minutes). The dc records started within 3 minutes and ended between 3430 and 3650 s, except the
  ss_cold record at +0.3 FS, which stopped at 14.8 us with the 2.5 ns step, ran through at 2.4 ns and ended the spec
  check at 4900 s. The fault fs2_uncrossed ran its four model runs at once, each in 80 to 84 s, because every block
  run but the impulse bench's had the deck and files of the spec check and was copied from it.
