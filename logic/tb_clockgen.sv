// Clock generator testbench
`timescale 1ns / 10ps

module tb_clockgen;

  localparam real HalfPeriod = 50.0;
  localparam int Cycles = 24;

  // Timing checks need the timed cell models. The kit's own models switch
  // in zero time, so with them only levels, order and unknowns are checked.
`ifdef TIMED_CELLS
  localparam bit Timed = 1;
`else
  localparam bit Timed = 0;
`endif
  localparam real MinGap = 1.0;
  localparam real MinBottomDelay = 0.1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  wire p1, p1b, p2, p2b, p1d, p1db, p2d, p2db, latch, rst, rstb;
  wire [10:0] outputs = {p1, p1b, p2, p2b, p1d, p1db, p2d, p2db, latch, rst, rstb};

  clockgen dut (
      .clk(clk), .rst_n(rst_n),
      .p1(p1), .p1b(p1b), .p2(p2), .p2b(p2b),
      .p1d(p1d), .p1db(p1db), .p2d(p2d), .p2db(p2db),
      .latch(latch), .rst(rst), .rstb(rstb)
  );

  int failures = 0;
  int unknown_outputs = 0;
  bit checking = 1'b0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.2f ns: %s", $realtime, message);
  endtask

  // Drive the clock, first rising edge at 50 ns
  always #(HalfPeriod) clk = ~clk;

  // Flag unknown outputs on every change
  always @(outputs) begin
    if (checking && $isunknown(outputs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("UNKNOWN at %0.2f ns: outputs = %b", $realtime, outputs);
    end
  end

  // Watch for overlap at every change
  always @(p1, p2, p1d, p2d, latch) begin
    if (checking) begin
      if (p1 === 1'b1 && p2 === 1'b1) fail("p1 and p2 overlap");
      if (p1d === 1'b1 && p2d === 1'b1) fail("p1d and p2d overlap");
      if (p1d === 1'b1 && p2 === 1'b1) fail("p1d still high while p2 is high");
      if (p2d === 1'b1 && p1 === 1'b1) fail("p2d still high while p1 is high");
      if (latch === 1'b1 && (p1 === 1'b1 || p2 === 1'b1)) fail("latch high during a phase");
    end
  end

  // Time the edges of each gap
  realtime p1_fall = 0, p2_fall = 0, p1d_fall = 0, p2d_fall = 0;
  int latch_pulses = 0;

  always @(negedge p1) p1_fall = $realtime;
  always @(negedge p2) p2_fall = $realtime;

  always @(negedge p1d) begin
    p1d_fall = $realtime;
    if (checking && Timed && p1d_fall - p1_fall < MinBottomDelay)
      fail($sformatf("p1d fell %0.2f ns after p1", p1d_fall - p1_fall));
  end

  always @(negedge p2d) begin
    p2d_fall = $realtime;
    if (checking && Timed && p2d_fall - p2_fall < MinBottomDelay)
      fail($sformatf("p2d fell %0.2f ns after p2", p2d_fall - p2_fall));
  end

  always @(posedge latch) latch_pulses++;

  always @(posedge p2) begin
    if (checking && Timed) begin
      if ($realtime - p1_fall < MinGap) fail($sformatf("gap p1 to p2 is %0.2f ns", $realtime - p1_fall));
      if (p1d_fall < p1_fall) fail("p2 rose before p1d fell");
      if (latch_pulses != 1) fail($sformatf("%0d latch pulses in the gap after p1", latch_pulses));
    end
    latch_pulses = 0;
  end

  always @(posedge p1) begin
    if (checking && Timed) begin
      if ($realtime - p2_fall < MinGap) fail($sformatf("gap p2 to p1 is %0.2f ns", $realtime - p2_fall));
      if (p2d_fall < p2_fall) fail("p1 rose before p2d fell");
      if (latch_pulses != 1) fail($sformatf("%0d latch pulses in the gap after p2", latch_pulses));
    end
    latch_pulses = 0;
  end

  // Check levels in the middle of each phase
  task automatic check_levels();
    if (p1 !== clk) fail($sformatf("p1 = %b with clk = %b", p1, clk));
    if (p2 !== !clk) fail($sformatf("p2 = %b with clk = %b", p2, clk));
    if (p1d !== p1) fail("p1d differs from p1 mid-phase");
    if (p2d !== p2) fail("p2d differs from p2 mid-phase");
    if (p1b !== !p1) fail("p1b is not the complement of p1");
    if (p2b !== !p2) fail("p2b is not the complement of p2");
    if (p1db !== !p1d) fail("p1db is not the complement of p1d");
    if (p2db !== !p2d) fail("p2db is not the complement of p2d");
    if (latch !== 1'b0) fail("latch high mid-phase");
    if (rst !== !rst_n) fail($sformatf("rst = %b with rst_n = %b", rst, rst_n));
    if (rstb !== rst_n) fail($sformatf("rstb = %b with rst_n = %b", rstb, rst_n));
  endtask

  initial begin
    if (Timed) $display("tb_clockgen: timed cell models");
    else $display("tb_clockgen: kit cell models");

    // Start checking once the clock has been low for 20 ns, reset asserted
    #20 checking = 1'b1;
    $display("tb_clockgen: phases in reset");
    repeat (3) begin
      @(posedge clk) #25 check_levels();
      @(negedge clk) #25 check_levels();
    end

    // Release reset between clock edges
    #5 rst_n = 1'b1;
    $display("tb_clockgen: running");
    repeat (Cycles / 2) begin
      @(posedge clk) #25 check_levels();
      @(negedge clk) #25 check_levels();
    end

    // Assert reset again mid-phase and release it on a clock edge
    @(posedge clk) #10 rst_n = 1'b0;
    $display("tb_clockgen: reset during run");
    #15 check_levels();
    @(negedge clk) #25 check_levels();
    @(posedge clk) rst_n = 1'b1;
    #25 check_levels();
    repeat (Cycles / 2) begin
      @(negedge clk) #25 check_levels();
      @(posedge clk) #25 check_levels();
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $stop(0);
    $finish(0);
  end

endmodule
