Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with the requirements and the plan
alone. Each case below was worked through with numbers. The table gives what the plan does about it and the test
or run that covers it. The first cut was then reviewed for operation, for limits, errors and mode changes, and
against the budgets, and the plan for the drawn integrator and the model once more. Their cases are in the second
table.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Reset switch across CI ties each virtual ground to the output at 0.6 V, so at 1.08 V the PMOS pair is near
       cut-off, the common-mode loop can latch, and the virtual-ground common mode recovers only by halves after
       release.
     - serious
     - Integrators reset differentially (outp to outn, vgp to vgn), never across CI. Loop benches feed back only the
       differential output.
     - Bench ``reset`` at ss_cold, row ``reset_release_cm`` (virtual-ground common mode within 50 mV of vcmlo one
       sample after release). The same run reads the codes from the fourth sample after release and fails on any
       code that is not a clean thermometer code.
   * - The fs/2 section wired by its labels ("-x3" in the summer, then crossed in set B) gives
       NTF' = D/(1 + 2z^-3) with poles at 1.26, an unstable loop.
     - serious
     - Wiring fixed by a table: path B input crossed inside ``nyquist_section``, w3 straight into summer set A and
       crossed into set B inside ``summer``.
     - Bench ``impulse``, row ``fs2_wiring``: pulses of x2 in a path A and a path B sample must give summer terms
       -1, +1, -1. The ``dc`` and ``sine`` benches run the closed loop.
   * - Reading v(out)/v(in) of the loop bench as the OTA gain reports A times beta, 6.6 dB low, so a 56 dB OTA
       fails the 50 dB row and the model takes a gain 2.1 times low.
     - serious
     - ``gain_db`` is v(outp, outn)/v(inp, inn) at 10 Hz. The loop gain serves the phase margin only.
     - Benches ``loop1`` to ``loop3`` at every corner. The loop measurement is tested on a known single-pole gain
       (``tests/test_loop.py``).
   * - The 1024-sample transistor record could take 26 minutes to hours of CPU and break the 25-minute cap on a run.
     - serious
     - The first cut measures CPU time per simulated microsecond of every bench before any record length is fixed.
       The record is never shortened.
     - CPU and wall time of every bench in the README. ``.ci/run`` prints its total time.
   * - At -3 dBFS this NTF overloads the quantizer in about 1% of samples, so x1 reaches 0.57 V differential.
     - minor
     - The settling step ends at 0.3 V a side, and the model will clip at 0.3 V a side.
     - Bench ``settle1`` (steps between -0.2 and +0.6 V differential). The ``sine`` bench prints the peak of x1.
   * - The summer gain moves with the comparators' input capacitance by 8%.
     - minor
     - Each summing node is loaded by a cap_cmim so that capacitor ratios set the gain. Ladder taps follow it.
     - Bench ``quantizer`` prints the summer gain against the design value.
   * - The time order of y_a and y_b is undefined. Read the other way round, every pair swaps and the fs/2 zero
       turns into folded noise, which costs about 7 dB of SQNR while every row still passes on t[3:0].
     - serious
     - The port table states which clock level gives p1, that y_a is the earlier sample, and the registering edge.
     - ``logic`` bench (``tb_output_logic`` rebuilds the 20 MS/s stream from y_a and y_b against successive t codes);
       fault ``output_swap``.
   * - Only the output logic was planned through OpenROAD, so the routed clockgen and dac_driver could lose their
       delay chain or non-overlap while ngspice still simulates the synthesis netlist.
     - serious
     - clockgen and dac_driver go through the flow too, with their delay and feedback cells kept, and the routed
       netlist with its wire loads is what the decks simulate.
     - ``flow`` bench (rows logic_setup, logic_hold, logic_route); ``clockgen`` bench on the routed netlists at
       ss_cold and ff_cold (``signoff sim``, outside CI, figures in the datasheet's Timing).

First cut and the plan for the drawn integrator and the model
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - The SNDR estimator filled the DC bins and the three signal bins with the mean of the counted bins, which the
       f^4 rise of the noise puts near the band edge, so it read about 1.5 dB low.
     - serious
     - Each empty bin takes the interpolation between its nearest counted neighbours. The figure is printed with
       its spread, and the SNDR margin is taken from long records of the model, never from a 1024-sample draw.
     - ``tests/test_spectrum.py``: a coherent sine with noise shaped like the NTF, of exactly known in-band power,
       read within 0.5 dB. The spread and the short-record bias against long ideal-loop records are recorded by
       ``tools/estimator_spread.py`` and given in the README, not held as a test bound.
   * - CI took 88 minutes on 8 cores with one configuration, and the drawn integrator, a second configuration and
       the model's runs would pass the 120-minute limit.
     - serious
     - The configurations run side by side, and every ngspice process is one that signoff schedules: the dc bench
       runs the one input that signoff gives it. A tolerance is loosened only where a run outside CI shows x1
       within 0.2 mV at the sample instants and the same codes over 2 us at tt and ss_cold. The sine and dc decks
       loosen reltol and trtol after their first microsecond on that evidence. The modulator's configuration runs
       sixteen simulations at once so that its short benches run beside the dc records, and the model bench and
       both dc runs at a corner simulate each block once, through a store of block runs keyed by their decks.
     - ``.ci/run`` prints its CPU and wall time; the README gives the analysis time of every bench and the time of
       the whole CI (84 minutes in the sign-off run of commit b444172, after 192 minutes on commit 64cfc78 before
       the block runs were shared). The option checks are in the design notes.
   * - dc_function had no figure at ss_cold and ss_hot, because ngspice stopped with "timestep too small" at
       vrefp.
     - serious
     - Every simulation ties each node to ground through 1 TOhm (``rshunt``), and the dc deck takes a 2.5 ns
       maximum step. Seven of the eight sign-off records now run through; ss_cold at +0.3 FS still stops, so the
       row stays open. The cause, the attempts and the evidence are in the design notes.
     - ``dc`` at every corner and both inputs in CI. ``benches/refnet.sp`` (the reference network alone) and the
       60 ns cut of the dc deck, outside CI.
   * - The nets that cross the top level carried no estimated wire load.
     - minor
     - 100 fF on each phase line and on latch, 50 fF on rst and rstb, and 20 fF on each code, DAC control and bias
       line, until a layout replaces them.
     - ``clockgen`` bench with the same loads at ss_cold and ff_cold, outside CI (gap, bottom-plate delay, DAC
       drive delay), and at the corner crossings (``make crossings``). signoff runs no bench that no row uses.
   * - The summer's gain-setting load (10 fF) is smaller than the comparator gates it was meant to dominate
       (about 25 fF), so the claim that capacitor ratios set the gain was false.
     - minor
     - The claim is corrected: the gates set part of the gain. The threshold error that follows lies well inside the
       loop's tolerance, so the circuit is unchanged.
     - ``quantizer`` bench at every corner as a block run of the ``model`` bench (``blocks/quantizer``), and row
       ``quantizer_thresholds`` over 8 mismatch samples at tt, whose bound
       comes from ``tools/threshold_tolerance.py``.
   * - The loop is stable only to about -1 dBFS at 1.08 V, and reset was released only at a clock edge.
     - minor
     - The maximum stable input is stated in the README. Reset is also released in the middle of p1 and of p2.
     - Row ``reset_release_cm`` at ss_cold, released at 450, 475 and 525 ns. ``tools/stable_input.py`` (ideal loop
       with the states clipped); the ``model`` bench's level sweep with the circuit's errors (``max_stable_dbfs``).
   * - The output logic on transistors inside the sine and dc records would push the sine past the CI limit.
     - serious
     - dsmod is the core loop plus the output logic, and the long records simulate the core.
     - The ``outputs`` bench simulates dsmod whole; the sine and dc benches simulate dsmod_core.
   * - The locked dc rows read one figure per corner, and benches share no results, so two inputs as separate runs
       had no mechanism.
     - serious
     - The rows carry ``at = {input_fs = [-0.45, 0.3]}``, so signoff runs the dc bench once per input.
     - ``dc`` at every corner, once per input.
   * - A test that the estimator's median lies within 0.5 dB of a long record fails at every seed, because a long
       record is itself a draw.
     - serious
     - The estimator is tested on a synthetic record of exactly known in-band power. The short-record bias is
       recorded, not held as a bound.
     - ``tests/test_spectrum.py``; ``tools/estimator_spread.py``.
   * - Nothing checks y_a and y_b in ngspice, where the register taking the A decision races the B decision.
     - serious
     - A short whole-dsmod bench at every corner compares y_a and y_b with the t codes of their samples.
     - ``outputs`` bench, row ``output_codes``.
   * - The drawn integrator's configuration needs the undrawn cells of settle1, command benches can silently keep
       a schematic, the layout fault needs a build step, the model must give a figure for an unstable loop, and the
       new measurement code had no tests.
     - minor
     - signoff/int1.toml lists the summer, clockgen and dac_driver with no layout, and bias and ota2 with their
       layouts since they are drawn. The dc and capratio
       benches list integrator1. The layout fault rebuilds the layout with ``make layout``. The model clips its
       states, so it gives a figure for any sign pattern.
     - lvs on the planted unit (``unit_b_2pct``); ``tests/test_capratio.py``; the run folders' netlists hold the
       extracted ota1 and integrator1; ``tests/test_model_circuit.py`` (an unstable sign pattern gives a figure),
       ``tests/test_model_blocks.py``, ``tests/test_dc_agree.py``, ``tests/test_flow.py``,
       ``tests/test_routed_spice.py`` and ``tests/test_outputs.py``.
   * - loop1 held p1 only and missed 20 fF from sbc to sbn: 59.7 degrees in p2 at ss, cold, bcs.
     - minor
     - Each CMFB set on its own side, no shared plate beside an output plate.
     - loop1 in both phases; crossings row ota1_cm_pm_p2.

Second quantizer
----------------

The comparators' offsets under mismatch were ten to twenty times what the loop tolerates, while the model left the
comparators ideal. A static preamplifier ahead of the latch was the first answer, and one reviewer who had no part in
it found the five faults 20 to 24 below, with two more on the model and the long records. The quantizer was then
chosen between offset-stored comparators and an active summer by measurement (design notes, Second quantizer).

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 20. At ss_cold a reference pair holding the outer tap difference is fully steered, so a 1.5% tail
       difference moves the outer threshold by 83 mV referred to V.
     - serious
     - No static preamplifier. The chosen comparator subtracts the threshold on capacitors: each threshold line
       reaches the gates through one 10 fF unit against two from the summing node, and the line steps between
       taps.
     - ``quantizer`` bench at ss_cold without mismatch, worst threshold 6.0 mV (run outside CI on commit 876e0be),
       and at every corner in CI as a block run of the ``model`` bench; row ``quantizer_thresholds`` over 8
       mismatch samples at tt.
   * - 21. A preamplifier with shared loads has no room for its gain at 1.08 V, and its output common mode falls
       under the latch's input threshold.
     - serious
     - One pair with 120 kOhm loads and a tail on vbn from the bias block. At ss_cold the output common mode is
       0.81 V, the tail keeps 0.21 V and the pair 0.37 V of drain margin, and the gain is 5.4.
     - ``comparator`` bench (operating point and gain) at tt, ss_cold and ff_cold, run outside CI on commit
       1379762, because no row reads it. Figures in the datasheet's Quantizer section.
   * - 22. The offset budget was not written per contribution.
     - serious
     - The budget per contribution is in the design notes, from the kit's mismatch data, and the model takes every
       comparator's threshold of each draw from the comparator offset deck.
     - ``quantizer`` bench, 8 mismatch samples at tt (rms over the 64 thresholds, design notes); ``model`` at every
       corner prints ``threshold_sigma_mv``, and its ``sndr`` row includes the thresholds.
   * - 23. A triode or resistor tail makes the threshold follow the common mode of sp and sn against the taps, and
       sp and sn were only shorted together.
     - serious
     - Tails mirrored from vbn. The preamplifier is capacitively coupled and zeroed, so its input common mode is
       its own. Each summer set is reset to vcm while the other tracks.
     - ``quantizer`` bench prints ``input_cm_a_mv`` and ``input_cm_b_mv`` (summing nodes against the taps' middle)
       at every corner in CI, in the ``model`` bench's block run. Finding 5 of the review below asks for a better
       figure.
   * - 24. Preamplifier gates on sp and sn with the drawn summer's wiring take the held gain to 0.13 to 0.18.
     - serious
     - The gates see the summing nodes through 20 fF in series with the gate, and the ladder is cut to the
       measured trip points (g = 0.2024). The summer is designed again once it is drawn with the comparators.
     - ``quantizer`` bench prints the held gain (``gain``) and the carry-over (``memory``, ``memory_set``) at every
       corner in CI, in the ``model`` bench's block run. The drawn quantizer is not built yet (signoff/pending).
   * - 25. signoff passes mismatch models only to rows with samples, so the model bench would draw no comparator
       offsets.
     - minor
     - The model's comparator offset deck writes its own header with the kit's mismatch section of the corner's
       process and the draw's number as its seed.
     - ``tests/test_model_blocks.py`` (the header takes the mismatch section and the seed, and refuses a wrong
       one); ``tests/test_model_thresholds.py``; ``model`` prints ``threshold_sigma_mv`` at every corner.
   * - 26. A segment restart of a long record must restore every node and start on a clock period.
     - minor
     - No segment restart. ``snload`` followed by ``resume`` crashes ngspice 45 whenever ``rshunt`` is set, so a
       stopped record runs again from zero with the next maximum step (2.4 ns, then 2.3 ns). Every node then starts
       as in an unbroken record.
     - ``tests/test_dc_restart.py``; ``tools/dc_check.py`` compares the 2.5 ns and 2.4 ns records at tt and
       ss_cold, -0.45 FS (design notes, Long records).

Review of the chosen quantizer
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

One reviewer who had no part in the quantizer read it against the specification and the architecture's Quantizer
section, with the circuit and its benches, before it went into the modulator. Two of its findings rest partly on
its own short runs (the comparator bench at ss_cold, and four comparators with the decision cell at ss_cold with
overdrives of 1 mV down to 1 µV referred to V). The rest come from reading. A test that is not built yet is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 32 8 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1. At ss_cold latcha falls about 0.15 ns after p2 starts to rise, and decisions within 100 µV of a
       threshold (referred to V) reach the code line only after that, 2.0 to 2.7 ns after latch. The DAC takes the
       code at p2.
     - serious
     - Not mended yet. A decision lost to the precharge leaves the last code, which is a valid thermometer code on
       either side of a threshold that V sits on, but a code line at mid-rail when p2 rises reaches dac_driver.
     - Reviewer's run at ss_cold (overdrives of 1 mV to 1 µV, every decision right in the end). The quantizer bench
       at ss_cold with X placed 1 mV to 10 µV from a searched threshold and the clock from clockgen is not built
       (signoff/pending).
   * - 2. The threshold gain depends on how much of the input switches' step the preamplifier passes before the
       latch, so on latch timing, and the ladder cut was checked at two corners.
     - serious
     - The ladder cut holds at the corners run so far (worst 6.0 mV ss_cold, 2.0 mV ff_cold, without mismatch).
     - The ``model`` bench runs the quantizer bench at every corner in CI and reads the systematic thresholds.
       The latch delayed by 0.3 and 0.6 ns is not run (signoff/pending).
   * - 3. Referred to V the latch offset is multiplied by about 1.8, not divided: the gain from V to the latch
       input is 0.211 x 0.49 x 5.4 = 0.56.
     - serious
     - Recorded in the budget per contribution (design notes). The measured spread is the figure that counts.
     - ``quantizer`` bench, 8 mismatch samples at tt; ``model`` prints ``threshold_sigma_mv`` at every corner. The
       runs with mismatch switched off device by device are not built (signoff/pending).
   * - 4. The 10% CPU budget looked out of reach from the device count.
     - serious
     - Measured instead.
     - ``outputs`` bench at tt: 573.8 s of analysis with this quantizer against 590.7 s with the previous one
       (design notes, Second quantizer).
   * - 5. ``input_cm_a_mv`` compares the summing nodes with the taps' middle, which does not matter to a
       capacitively coupled comparator. The common mode of x1, x2 and w3 is never moved.
     - minor
     - The figure stays, since the plan asks for it. The common-mode step at the gates is the better figure.
     - Not built: the quantizer bench with the common mode of x1, x2 and w3 moved by ±100 mV (signoff/pending).
   * - 6. The offset deck drives each comparator from its own source, steps the sum on p2 falling instead of p1
       rising, and no bench sees noise (about 4 to 5 mV rms referred to V from zeroing kT/C, by estimate).
     - minor
     - The deck gives the random part only, as the difference of each draw from its own nominal run, and the
       quantizer bench gives the systematic part with the real summer.
     - Not built: one draw through a shared 240 fF node against the present deck, and a noise estimate
       (signoff/pending).
   * - 7. Charge injection of the single-PMOS zero switches and their opening order against the summer's reset.
     - minor
     - Estimated at 2 to 3 mV σ referred to V, inside the budget.
     - Not built: the quantizer bench with p1b and p2b moved 100 ps either way (signoff/pending).
   * - 8. Held gain, thresholds and power were given at tt, ss_cold and ff_cold only, and the power leaves out the
       ladder and the bias share.
     - minor
     - The quantizer bench runs at every corner in CI inside the ``model`` bench. The ladder draws 17 µA from
       vrefp (about 14 µW).
     - ``quantizer`` bench at every corner in CI (``model`` bench's block run), and the sine bench's power row.
