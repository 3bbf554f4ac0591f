// Two-phase clock generator
`timescale 1ns / 10ps

// p1 is high while clk is high and p2 while clk is low. A cross-coupled NOR
// pair keeps them apart: each phase may rise only after the other phase's
// delayed copy has fallen. Every gate is a kit cell marked keep, so that
// synthesis can neither drop the delay cells nor resize the drivers, and
// ngspice simulates exactly this structure.
module clockgen (
    input  logic clk,
    input  logic rst_n,
    output logic p1,
    output logic p1b,
    output logic p2,
    output logic p2b,
    output logic p1d,
    output logic p1db,
    output logic p2d,
    output logic p2db,
    output logic latch,
    output logic rst,
    output logic rstb
);

  logic clk_n;
  logic early1, early2;
  logic phase1_n, phase2_n;
  logic phase1, phase2;
  logic delayed1, delayed2;
  logic delayed1_n, delayed2_n;
  logic bottom1, bottom2;
  logic hold1_a, hold1_b, hold1_c;
  logic hold2_a, hold2_b, hold2_c;
  logic release1, release2;
  logic latch_n;

  // Invert clock for the p1 side
  (* keep *) sg13g2_inv_1 u_clk_inv (.Y(clk_n), .A(clk));

  // Cross-couple the phase gates
  (* keep *) sg13g2_nor2_1 u_gate1 (.Y(early1), .A(clk_n), .B(release2));
  (* keep *) sg13g2_nor2_1 u_gate2 (.Y(early2), .A(clk), .B(release1));

  // Split each phase into both polarities
  // The complement takes one stage more than its phase. That stage is an
  // inv_4 into a single inv_8, short enough to keep the skew of every pair
  // under 100 ps (48 ps in benches/clockgen.sp at ss_cold, schematic).
  (* keep *) sg13g2_inv_2 u_phase1_n (.Y(phase1_n), .A(early1));
  (* keep *) sg13g2_inv_2 u_phase2_n (.Y(phase2_n), .A(early2));
  (* keep *) sg13g2_inv_4 u_phase1 (.Y(phase1), .A(phase1_n));
  (* keep *) sg13g2_inv_4 u_phase2 (.Y(phase2), .A(phase2_n));

  // Drive the top-plate phases
  // Each line carries 250 fF of switch gates and wiring. An inv_8 is the
  // smallest kit inverter that keeps these edges under 0.5 ns at ss_cold
  // (0.32 ns in benches/clockgen.sp, schematic), in one stage.
  (* keep *) sg13g2_inv_8 u_p1 (.Y(p1), .A(phase1_n));
  (* keep *) sg13g2_inv_8 u_p1b (.Y(p1b), .A(phase1));
  (* keep *) sg13g2_inv_8 u_p2 (.Y(p2), .A(phase2_n));
  (* keep *) sg13g2_inv_8 u_p2b (.Y(p2b), .A(phase2));

  // Delay the bottom-plate phases
  (* keep *) sg13g2_dlygate4sd1_1 u_delay1 (.X(delayed1), .A(phase1));
  (* keep *) sg13g2_dlygate4sd1_1 u_delay2 (.X(delayed2), .A(phase2));
  (* keep *) sg13g2_inv_4 u_delayed1_n (.Y(delayed1_n), .A(delayed1));
  (* keep *) sg13g2_inv_4 u_delayed2_n (.Y(delayed2_n), .A(delayed2));
  (* keep *) sg13g2_inv_8 u_bottom1 (.Y(bottom1), .A(delayed1_n));
  (* keep *) sg13g2_inv_8 u_bottom2 (.Y(bottom2), .A(delayed2_n));

  // Drive the bottom-plate phases
  // Each line carries 450 fF of switch gates, DAC driver inputs and wiring,
  // so inv_16 (0.30 ns edges at ss_cold in benches/clockgen.sp, schematic).
  // The complement trails by one inv_8 stage.
  (* keep *) sg13g2_inv_16 u_p1d (.Y(p1d), .A(delayed1_n));
  (* keep *) sg13g2_inv_16 u_p1db (.Y(p1db), .A(bottom1));
  (* keep *) sg13g2_inv_16 u_p2d (.Y(p2d), .A(delayed2_n));
  (* keep *) sg13g2_inv_16 u_p2db (.Y(p2db), .A(bottom2));

  // Hold off the other phase
  // The feedback leaves after the bottom-plate tap, so a phase can rise only
  // once the other bottom-plate phase has fallen. Four dlygate4sd3 cells, the
  // most delay per transistor in the kit, set the gap (2.57 ns at ss_cold,
  // 1.26 ns at ff_cold in benches/clockgen.sp, routed).
  (* keep *) sg13g2_dlygate4sd3_1 u_hold1_a (.X(hold1_a), .A(delayed1));
  (* keep *) sg13g2_dlygate4sd3_1 u_hold1_b (.X(hold1_b), .A(hold1_a));
  (* keep *) sg13g2_dlygate4sd3_1 u_hold1_c (.X(hold1_c), .A(hold1_b));
  (* keep *) sg13g2_dlygate4sd3_1 u_release1 (.X(release1), .A(hold1_c));
  (* keep *) sg13g2_dlygate4sd3_1 u_hold2_a (.X(hold2_a), .A(delayed2));
  (* keep *) sg13g2_dlygate4sd3_1 u_hold2_b (.X(hold2_b), .A(hold2_a));
  (* keep *) sg13g2_dlygate4sd3_1 u_hold2_c (.X(hold2_c), .A(hold2_b));
  (* keep *) sg13g2_dlygate4sd3_1 u_release2 (.X(release2), .A(hold2_c));

  // Open the latch window
  // latch rises two stages after the falling phase and falls one delay cell
  // before the feedback that releases the other phase, so it sits inside
  // the gap with margin on both sides.
  (* keep *) sg13g2_a22oi_1 u_window (
      .Y(latch_n), .A1(phase1_n), .A2(hold1_c), .B1(phase2_n), .B2(hold2_c)
  );
  (* keep *) sg13g2_inv_4 u_latch (.Y(latch), .A(latch_n));

  // Buffer the integrator reset
  // Each line carries 100 fF, which an inv_4 switches in under 0.3 ns at
  // ss_cold (benches/clockgen.sp, schematic).
  (* keep *) sg13g2_inv_4 u_rst (.Y(rst), .A(rst_n));
  (* keep *) sg13g2_inv_4 u_rstb (.Y(rstb), .A(rst));

endmodule
