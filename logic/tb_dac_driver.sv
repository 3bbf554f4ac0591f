// DAC driver testbench
`timescale 1ns / 10ps

module tb_dac_driver;

`ifdef TIMED_CELLS
  localparam bit Timed = 1;
`else
  localparam bit Timed = 0;
`endif

  logic [3:0] t = 4'b0000;
  logic p1d = 1'b0;
  logic p2d = 1'b0;
  wire [3:0] ahi, ahib, alo, alob, bhi, bhib, blo, blob;
  wire [31:0] outputs = {ahi, ahib, alo, alob, bhi, bhib, blo, blob};

  dac_driver dut (
      .t0(t[0]), .t1(t[1]), .t2(t[2]), .t3(t[3]), .p1d(p1d), .p2d(p2d),
      .ahi0(ahi[0]), .ahi1(ahi[1]), .ahi2(ahi[2]), .ahi3(ahi[3]),
      .ahib0(ahib[0]), .ahib1(ahib[1]), .ahib2(ahib[2]), .ahib3(ahib[3]),
      .alo0(alo[0]), .alo1(alo[1]), .alo2(alo[2]), .alo3(alo[3]),
      .alob0(alob[0]), .alob1(alob[1]), .alob2(alob[2]), .alob3(alob[3]),
      .bhi0(bhi[0]), .bhi1(bhi[1]), .bhi2(bhi[2]), .bhi3(bhi[3]),
      .bhib0(bhib[0]), .bhib1(bhib[1]), .bhib2(bhib[2]), .bhib3(bhib[3]),
      .blo0(blo[0]), .blo1(blo[1]), .blo2(blo[2]), .blo3(blo[3]),
      .blob0(blob[0]), .blob1(blob[1]), .blob2(blob[2]), .blob3(blob[3])
  );

  int failures = 0;
  int unknown_outputs = 0;
  bit checking = 1'b0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.2f ns: %s", $realtime, message);
  endtask

  // Flag unknown outputs on every change
  always @(outputs) begin
    if (checking && $isunknown(outputs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("UNKNOWN at %0.2f ns: outputs = %h", $realtime, outputs);
    end
  end

  // Watch every unit for a path from vrefp to vrefn
  // n side: hi (NMOS to vrefn) with lob (PMOS to vrefp); p side: hib (PMOS
  // to vrefp) with lo (NMOS to vrefn).
  always @(outputs) begin
    if (checking) begin
      for (int k = 0; k < 4; k++) begin
        if (ahi[k] === 1'b1 && alob[k] === 1'b0) fail($sformatf("path A unit %0d shorts on the n side", k));
        if (ahib[k] === 1'b0 && alo[k] === 1'b1) fail($sformatf("path A unit %0d shorts on the p side", k));
        if (bhi[k] === 1'b1 && blob[k] === 1'b0) fail($sformatf("path B unit %0d shorts on the n side", k));
        if (bhib[k] === 1'b0 && blo[k] === 1'b1) fail($sformatf("path B unit %0d shorts on the p side", k));
      end
    end
  end

  // Compare all outputs with the truth table
  task automatic check_table(input string when);
    logic [3:0] a_enable, b_enable;
    a_enable = {4{p2d}};
    b_enable = {4{p1d}};
    if (ahi !== (a_enable & t)) fail($sformatf("%s: ahi = %b, t = %b", when, ahi, t));
    if (ahib !== ~(a_enable & t)) fail($sformatf("%s: ahib = %b, t = %b", when, ahib, t));
    if (alo !== (a_enable & ~t)) fail($sformatf("%s: alo = %b, t = %b", when, alo, t));
    if (alob !== ~(a_enable & ~t)) fail($sformatf("%s: alob = %b, t = %b", when, alob, t));
    if (bhi !== (b_enable & t)) fail($sformatf("%s: bhi = %b, t = %b", when, bhi, t));
    if (bhib !== ~(b_enable & t)) fail($sformatf("%s: bhib = %b, t = %b", when, bhib, t));
    if (blo !== (b_enable & ~t)) fail($sformatf("%s: blo = %b, t = %b", when, blo, t));
    if (blob !== ~(b_enable & ~t)) fail($sformatf("%s: blob = %b, t = %b", when, blob, t));
  endtask

  // Run one phase with a code set in the gap before it
  task automatic run_phase(input bit path_a, input logic [3:0] code);
    t = code;
    #2 check_table("gap");
    if (path_a) p2d = 1'b1;
    else p1d = 1'b1;
    #20 check_table(path_a ? "p2d high" : "p1d high");
    if (path_a) p2d = 1'b0;
    else p1d = 1'b0;
    #3 check_table("gap");
  endtask

  // Change the code while a phase is high, as a late decision would
  task automatic late_change(input bit path_a, input logic [3:0] code, input logic [3:0] late_code);
    t = code;
    #2;
    if (path_a) p2d = 1'b1;
    else p1d = 1'b1;
    #10 check_table("before the late change");
    t = late_code;
    #10 check_table("after the late change");
    if (path_a) p2d = 1'b0;
    else p1d = 1'b0;
    #3 check_table("gap");
  endtask

  initial begin
    if (Timed) $display("tb_dac_driver: timed cell models");
    else $display("tb_dac_driver: kit cell models");
    #1 checking = 1'b1;
    check_table("start");

    $display("tb_dac_driver: every code in both phases");
    for (int code = 0; code < 16; code++) begin
      run_phase(1'b1, code[3:0]);
      run_phase(1'b0, code[3:0]);
    end

    $display("tb_dac_driver: code changes while a phase is high");
    for (int code = 0; code < 16; code++) begin
      for (int late = 0; late < 16; late++) begin
        if (late != code) begin
          late_change(1'b1, code[3:0], late[3:0]);
          late_change(1'b0, code[3:0], late[3:0]);
        end
      end
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $stop(0);
    $finish(0);
  end

endmodule
