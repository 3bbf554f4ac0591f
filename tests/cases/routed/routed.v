module pair (a,
    b,
    y);
 input a;
 input b;
 output [1:0] y;

 wire n1;

 sg13g2_inv_1 _0_ (.A(n1),
    .Y(y[0]));
 sg13g2_inv_1 _1_ (.A(y[0]),
    .Y(y[1]));
 sg13g2_nand2_1 \unit[0].u_gate  (.A(a),
    .B(b),
    .Y(n1));
endmodule
