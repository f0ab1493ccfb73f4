/* two-bit fragment with the constructs that yosys writes */

module tiny(en, a, y, y_n);
  input en;
  wire en;
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  output [0:0] y_n;
  wire [0:0] y_n;
  wire _0_;
  // pins are listed out of the kit order on purpose
  sg13g2_nand2_1 _1_ (
    .Y(_0_),
    .B(a[1]),
    .A(en)
  );
  sg13g2_a21oi_1 \u_mix.g  (
    .B1(en),
    .A2(_0_),
    .A1(a[0]),
    .Y(y_n[0])
  );
  sg13g2_inv_1 _2_ (.A(y_n[0]), .Y(y));
endmodule
