Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with the requirements and the plan
alone. Each case below was worked through with numbers. The table gives what the plan does about it and the test
or run that covers it. Reviews of limits, errors, mode changes and budgets report on the first cut and are added
here when held.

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
       The output logic is not built yet.
     - Pending: the logic testbench will rebuild the 20 MS/s stream from y_a and y_b and compare it with successive
       t codes.
   * - Only the output logic was planned through OpenROAD, so the routed clockgen and dac_driver could lose their
       delay chain or non-overlap while ngspice still simulates the synthesis netlist.
     - serious
     - clockgen and dac_driver go through the flow too, with their delay and feedback cells kept, and the routed
       netlist with its wire loads is what the decks simulate. Not built yet.
     - Pending: the flow script and a gap check on the routed netlist.
