module adder_bus(a, b, carry_in, en, y);
  input [3:0] a;
  wire [3:0] a;
  input [3:0] b;
  wire [3:0] b;
  input carry_in;
  wire carry_in;
  input en;
  wire en;
  output [4:0] y;
  wire [4:0] y;
  wire [3:0] sum;
  wire [3:0] b_n;
  wire [3:0] p;
  wire [3:0] c_n;
  wire [3:1] c;
  wire _00_;
  wire _01_;
  wire _02_;
  wire en_n;
  wire \stage[3].c4_n ;
  wire \stage[3].carry ;
  ala_inv_1 _100_ (
    .A(b[0]),
    .Y(b_n[0])
  );
  ala_mux2_1 _101_ (
    .A0(b[0]),
    .A1(b_n[0]),
    .S(a[0]),
    .X(p[0])
  );
  ala_inv_1 _102_ (
    .A(_02_),
    .Y(c_n[0])
  );
  ala_mux2_1 _103_ (
    .A0(_02_),
    .A1(c_n[0]),
    .S(p[0]),
    .X(sum[0])
  );
  ala_mux2_1 _104_ (
    .A0(a[0]),
    .A1(_02_),
    .S(p[0]),
    .X(c[1])
  );
  ala_inv_1 _110_ (
    .A(b[1]),
    .Y(b_n[1])
  );
  ala_mux2_1 _111_ (
    .A0(b[1]),
    .A1(b_n[1]),
    .S(a[1]),
    .X(p[1])
  );
  ala_inv_1 _112_ (
    .A(c[1]),
    .Y(c_n[1])
  );
  ala_mux2_1 _113_ (
    .A0(c[1]),
    .A1(c_n[1]),
    .S(p[1]),
    .X(sum[1])
  );
  ala_mux2_1 _114_ (
    .A0(a[1]),
    .A1(c[1]),
    .S(p[1]),
    .X(c[2])
  );
  ala_inv_1 _120_ (
    .A(b[2]),
    .Y(b_n[2])
  );
  ala_mux2_1 _121_ (
    .A0(b[2]),
    .A1(b_n[2]),
    .S(a[2]),
    .X(p[2])
  );
  ala_inv_1 _122_ (
    .A(c[2]),
    .Y(c_n[2])
  );
  ala_mux2_1 _123_ (
    .A0(c[2]),
    .A1(c_n[2]),
    .S(p[2]),
    .X(sum[2])
  );
  ala_mux2_1 _124_ (
    .A0(a[2]),
    .A1(c[2]),
    .S(p[2]),
    .X(c[3])
  );
  ala_inv_1 _130_ (
    .A(b[3]),
    .Y(b_n[3])
  );
  ala_mux2_1 _131_ (
    .A0(b[3]),
    .A1(b_n[3]),
    .S(a[3]),
    .X(p[3])
  );
  ala_inv_1 _132_ (
    .A(c[3]),
    .Y(c_n[3])
  );
  ala_mux2_1 _133_ (
    .A0(c[3]),
    .A1(c_n[3]),
    .S(p[3]),
    .X(sum[3])
  );
  ala_nand3_1 _134_ (
    .A(a[3]),
    .B(b[3]),
    .C(1'h1),
    .Y(_00_)
  );
  ala_inv_1 _135_ (
    .A(_00_),
    .Y(_01_)
  );
  ala_a21oi_1 _136_ (
    .A1(c[3]),
    .A2(p[3]),
    .B1(_01_),
    .Y(\stage[3].c4_n )
  );
  ala_inv_1 _137_ (
    .A(\stage[3].c4_n ),
    .Y(\stage[3].carry )
  );
  ala_inv_1 _141_ (
    .A(en),
    .Y(en_n)
  );
  ala_ebufn_1 _150_ (
    .A(sum[0]),
    .TE_B(en_n),
    .Z(y[0])
  );
  ala_ebufn_1 _160_ (
    .A(a[0]),
    .TE_B(en),
    .Z(y[0])
  );
  ala_ebufn_1 _151_ (
    .A(sum[1]),
    .TE_B(en_n),
    .Z(y[1])
  );
  ala_ebufn_1 _161_ (
    .A(a[1]),
    .TE_B(en),
    .Z(y[1])
  );
  ala_ebufn_1 _152_ (
    .A(sum[2]),
    .TE_B(en_n),
    .Z(y[2])
  );
  ala_ebufn_1 _162_ (
    .A(a[2]),
    .TE_B(en),
    .Z(y[2])
  );
  ala_ebufn_1 _153_ (
    .A(sum[3]),
    .TE_B(en_n),
    .Z(y[3])
  );
  ala_ebufn_1 _163_ (
    .A(a[3]),
    .TE_B(en),
    .Z(y[3])
  );
  ala_ebufn_1 _154_ (
    .A(\stage[3].carry ),
    .TE_B(en_n),
    .Z(y[4])
  );
  ala_ebufn_1 _164_ (
    .A(1'h0),
    .TE_B(en),
    .Z(y[4])
  );
  assign _02_ = carry_in;
endmodule
