// DAC reference switch driver
`timescale 1ns / 10ps

// Path A integrates during p2 and path B during p1. For unit k, hi selects
// vrefn on the n side and vrefp on the p side when t[k] is set, and lo the
// opposite references when it is clear.
//
// The hi and lo pairs of a unit are interlocked so that a change of t while
// the phase is high breaks before it makes. hi is enabled only while lob is
// high and lo only while hi is low, and lob and hi are the last of
// each pair to switch off. A late comparator decision therefore leaves both
// pairs off for at least one gate delay and never shorts vrefp to vrefn.
module dac_driver (
    input  logic t0,
    input  logic t1,
    input  logic t2,
    input  logic t3,
    input  logic p1d,
    input  logic p2d,
    output logic ahi0,
    output logic ahi1,
    output logic ahi2,
    output logic ahi3,
    output logic ahib0,
    output logic ahib1,
    output logic ahib2,
    output logic ahib3,
    output logic alo0,
    output logic alo1,
    output logic alo2,
    output logic alo3,
    output logic alob0,
    output logic alob1,
    output logic alob2,
    output logic alob3,
    output logic bhi0,
    output logic bhi1,
    output logic bhi2,
    output logic bhi3,
    output logic bhib0,
    output logic bhib1,
    output logic bhib2,
    output logic bhib3,
    output logic blo0,
    output logic blo1,
    output logic blo2,
    output logic blo3,
    output logic blob0,
    output logic blob1,
    output logic blob2,
    output logic blob3
);

  logic [3:0] code;
  logic [3:0] a_hi, a_hib, a_lo, a_lob;
  logic [3:0] b_hi, b_hib, b_lo, b_lob;
  logic p1d_n, p2d_n;

  assign code = {t3, t2, t1, t0};

  // Invert the enables for the lo gates
  assign p2d_n = ~p2d;
  assign p1d_n = ~p1d;

  // Gate every unit of both paths
  for (genvar k = 0; k < 4; k++) begin : unit
    dac_unit u_a (
        .t(code[k]), .enable(p2d), .enable_n(p2d_n),
        .hi(a_hi[k]), .hib(a_hib[k]), .lo(a_lo[k]), .lob(a_lob[k])
    );
    dac_unit u_b (
        .t(code[k]), .enable(p1d), .enable_n(p1d_n),
        .hi(b_hi[k]), .hib(b_hib[k]), .lo(b_lo[k]), .lob(b_lob[k])
    );
  end

  assign {ahi3, ahi2, ahi1, ahi0} = a_hi;
  assign {ahib3, ahib2, ahib1, ahib0} = a_hib;
  assign {alo3, alo2, alo1, alo0} = a_lo;
  assign {alob3, alob2, alob1, alob0} = a_lob;
  assign {bhi3, bhi2, bhi1, bhi0} = b_hi;
  assign {bhib3, bhib2, bhib1, bhib0} = b_hib;
  assign {blo3, blo2, blo1, blo0} = b_lo;
  assign {blob3, blob2, blob1, blob0} = b_lob;

endmodule

// One unit of one path
module dac_unit (
    input  logic t,
    input  logic enable,
    input  logic enable_n,
    output logic hi,
    output logic hib,
    output logic lo,
    output logic lob
);

  // Enable hi only while lob is high
  // The inverters of the interlock drive 40 fF of switch gates each and sit on the path of a late code edge
  // through all four gates, so they are inv_2 (1.08 V, 125 C Liberty corner, routed).
  (* keep *) sg13g2_nand3_1 u_hib (.Y(hib), .A(enable), .B(t), .C(lob));
  (* keep *) sg13g2_inv_2 u_hi (.Y(hi), .A(hib));

  // Enable lo only while hi is low
  (* keep *) sg13g2_nor3_1 u_lo (.Y(lo), .A(enable_n), .B(t), .C(hi));
  (* keep *) sg13g2_inv_2 u_lob (.Y(lob), .A(lo));

endmodule
