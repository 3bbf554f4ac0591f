// Output registers
`timescale 1ns / 10ps

// t holds the set A decision from just after clk falls until just after clk
// rises, and the set B decision for the other half. The A decision of a
// period is therefore taken on the rising edge that ends it, ahead of the B
// decision that the same edge sets off, and the B decision on the falling
// edge after. Both leave together on the next rising edge, so y_a and y_b
// are the two samples of one clock period, y_a the earlier.
module output_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       t0,
    input  logic       t1,
    input  logic       t2,
    input  logic       t3,
    output logic [2:0] y_a,
    output logic [2:0] y_b
);

  logic [2:0] code;
  logic [2:0] sample_a;
  logic [2:0] sample_b;

  // Count the thermometer bits
  assign code = 3'(t0) + 3'(t1) + 3'(t2) + 3'(t3);

  // Take the A decision as clk rises
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sample_a <= 3'd0;
    else sample_a <= code;
  end

  // Take the B decision as clk falls
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sample_b <= 3'd0;
    else sample_b <= code;
  end

  // Register both samples of the period
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y_a <= 3'd0;
      y_b <= 3'd0;
    end else begin
      y_a <= sample_a;
      y_b <= sample_b;
    end
  end

endmodule
