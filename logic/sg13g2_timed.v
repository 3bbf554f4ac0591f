// Timed models of the kit cells used by the logic
`timescale 1ns / 10ps

// The kit's Verilog models switch in zero time, which hides the order of
// the phase edges. These models have the kit's function with a fixed delay
// near the typical transistor-level figure (1.2 V, 27 C, real loads), so
// that the testbench can see gaps and interlocks. The transistor bench
// (benches/clockgen.sp) gives the real timing.

module sg13g2_inv_1 (output Y, input A);
  assign #0.03 Y = ~A;
endmodule

module sg13g2_inv_2 (output Y, input A);
  assign #0.03 Y = ~A;
endmodule

module sg13g2_inv_4 (output Y, input A);
  assign #0.05 Y = ~A;
endmodule

module sg13g2_inv_8 (output Y, input A);
  assign #0.08 Y = ~A;
endmodule

module sg13g2_inv_16 (output Y, input A);
  assign #0.08 Y = ~A;
endmodule

module sg13g2_nor2_1 (output Y, input A, input B);
  assign #0.06 Y = ~(A | B);
endmodule

module sg13g2_a22oi_1 (output Y, input A1, input A2, input B1, input B2);
  assign #0.06 Y = ~((A1 & A2) | (B1 & B2));
endmodule

module sg13g2_nand3_1 (output Y, input A, input B, input C);
  assign #0.05 Y = ~(A & B & C);
endmodule

module sg13g2_nor3_1 (output Y, input A, input B, input C);
  assign #0.1 Y = ~(A | B | C);
endmodule

module sg13g2_dlygate4sd1_1 (output X, input A);
  assign #0.2 X = A;
endmodule

module sg13g2_dlygate4sd3_1 (output X, input A);
  assign #0.35 X = A;
endmodule
