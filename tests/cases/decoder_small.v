/* Small gate-level netlist in the form Yosys writes */

module decoder_small(a, sel, y, y_b);
  input a;
  wire a;
  input [1:0] sel;
  wire [1:0] sel;
  output [1:0] y;
  wire [1:0] y;
  output y_b;
  wire y_b;
  wire _0_;
  wire \u_mux.out ;
  sg13g2_nand2b_1 _1_ (
    .B(sel[1]),
    .A_N(a),
    .Y(_0_)
  );
  sg13g2_mux2_1 _2_ (
    .S(sel[0]),
    .A1(_0_),
    .A0(a),
    .X(\u_mux.out )
  );
  sg13g2_inv_1 _3_ (
    .Y(y[0]),
    .A(\u_mux.out )
  );
  sg13g2_a21oi_1 _4_ (
    .B1(sel[0]),
    .A2(sel[1]),
    .A1(a),
    .Y(y[1])
  );
  sg13g2_buf_1 _5_ (.A(y[1]), .X(y_b));
endmodule
