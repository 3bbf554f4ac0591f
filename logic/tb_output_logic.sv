// Output registers testbench
`timescale 1ns / 10ps

module tb_output_logic;

`ifdef TIMED_CELLS
  localparam bit Timed = 1;
`else
  localparam bit Timed = 0;
`endif
  localparam string StreamFile = "tests/cases/output_stream.txt";
  localparam int MaxSamples = 4096;

  // Reset windows, each asserted and released away from the clock edges
  localparam realtime StartAssert = 2, StartRelease = 275;
  localparam realtime MidAssert1 = 20125, MidRelease1 = 20375;
  localparam realtime MidAssert2 = 40070, MidRelease2 = 40330;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [3:0] t = 4'b0000;
  wire [2:0] y_a, y_b;
  wire [5:0] outputs = {y_a, y_b};

  output_logic dut (
      .clk(clk), .rst_n(rst_n), .t0(t[0]), .t1(t[1]), .t2(t[2]), .t3(t[3]), .y_a(y_a), .y_b(y_b)
  );

  int codes[MaxSamples];
  int samples = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int compared = 0;
  int valid_period = 0;
  int period;
  bit checking = 1'b0;
  realtime released = StartRelease;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.2f ns: %s", $realtime, message);
  endtask

  task automatic count_unknown(input string when);
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("UNKNOWN at %0.2f ns (%s): y_a = %b, y_b = %b", $realtime, when, y_a, y_b);
    end
  endtask

  // Read the code stream of the ideal loop
  task automatic read_stream();
    int file, code;
    string line;
    file = $fopen(StreamFile, "r");
    if (file == 0) $fatal(1, "tb_output_logic: cannot open %s", StreamFile);
    void'($fgets(line, file));
    while (samples < MaxSamples && $fscanf(file, "%d", code) == 1) begin
      if (code < 0 || code > 4) $fatal(1, "tb_output_logic: code %0d in %s is not 0 to 4", code, StreamFile);
      codes[samples++] = code;
    end
    $fclose(file);
    if (samples < 64 || samples % 2 != 0) $fatal(1, "tb_output_logic: %0d samples in %s", samples, StreamFile);
  endtask

  // Set t bit by bit as the four comparators leave their decisions
  // The delay moves over 1 to 7 ns from sample to sample and each comparator
  // adds its own 0.3 ns, so that no edge is hit at a fixed time.
  task automatic decide(input int index);
    logic [3:0] level;
    realtime delay;
    level = 4'((1 << codes[index]) - 1);
    delay = 1.0 + 1.5 * (index % 5);
    t[0] <= #(delay) level[0];
    t[1] <= #(delay + 0.3) level[1];
    t[2] <= #(delay + 0.6) level[2];
    t[3] <= #(delay + 0.9) level[3];
  endtask

  // Run the clock, p1 while high, first rising edge at 50 ns
  always #50 clk = ~clk;

  // Number the clock edges from their times
  // Rising edge r is at 50 + 100 r ns and falling edge r at 100 + 100 r ns.
  function automatic int edge_index(input realtime first);
    return int'(($realtime - first) / 100.0);
  endfunction

  // Set A's decision after clk falls and set B's after clk rises
  // Period n ends on rising edge n + 1, which also latches its B decision.
  always @(negedge clk) if (2 * edge_index(100) < samples) decide(2 * edge_index(100));
  always @(posedge clk) if (edge_index(50) >= 1 && 2 * edge_index(50) - 1 < samples) decide(2 * edge_index(50) - 1);

  // Rebuild the stream, y_a first, one clock period after both samples
  // The codes of period n leave on rising edge n + 2.
  always @(posedge clk) begin
    period = edge_index(50) - 2;
    #10;
    if (checking) count_unknown("after rising clk");
    if (rst_n === 1'b1 && period >= valid_period && 2 * period + 1 < samples) begin
      compared += 2;
      if (y_a !== 3'(codes[2 * period]))
        fail($sformatf("sample %0d: y_a = %b, model code %0d", 2 * period, y_a, codes[2 * period]));
      if (y_b !== 3'(codes[2 * period + 1]))
        fail($sformatf("sample %0d: y_b = %b, model code %0d", 2 * period + 1, y_b, codes[2 * period + 1]));
    end
  end

  // Hold the outputs at zero while reset is asserted
  always @(clk or rst_n) begin
    #1;
    if (rst_n === 1'b0 && outputs !== 6'b0) fail($sformatf("y_a = %b, y_b = %b while reset is held", y_a, y_b));
  end

  // Flag unknown outputs on every change
  always @(outputs) if (checking) count_unknown("on a change");

  // Assert reset for one window and restart the comparison after it
  task automatic reset_window(input realtime assert_at, input realtime release_at);
    #(assert_at - $realtime) rst_n = 1'b0;
    $display("tb_output_logic: reset asserted at %0.1f ns", $realtime);
    #(release_at - $realtime) rst_n = 1'b1;
    released = $realtime;
    // Compare from the first period whose A sample is taken after release
    valid_period = int'($ceil((released - 50.0) / 100.0)) - 1;
    $display("tb_output_logic: reset released at %0.1f ns, stream compared again from period %0d", released,
             valid_period);
  endtask

  initial begin
    if (Timed) $display("tb_output_logic: timed cell models");
    else $display("tb_output_logic: kit cell models");
    read_stream();
    $display("tb_output_logic: %0d samples of the ideal loop from %s", samples, StreamFile);

    reset_window(StartAssert, StartRelease);
    checking = 1'b1;
    reset_window(MidAssert1, MidRelease1);
    reset_window(MidAssert2, MidRelease2);

    // Wait until the last period has left the registers
    #(100.0 * (samples / 2 + 2) + 50.0 + 20.0 - $realtime);
    $display("tb_output_logic: %0d of %0d samples compared", compared, samples);
    if (compared < samples - 20) fail($sformatf("only %0d of %0d samples were compared", compared, samples));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $stop(0);
    $finish(0);
  end

endmodule
