// hullcheck test block: every row logic cell of the library
module hc_block (a, req, y, z, q, q_n, done);
  input  [3:0] a;
  input  req;
  output [3:0] y;
  output z;
  output q, q_n, done;

  wire [3:0] s1, s2, s3, s4;
  wire all_high;

  // four chains of five inverters
  hc_inv_1 u1_0 (.A(a[0]), .Y(s1[0]));
  hc_inv_1 u2_0 (.A(s1[0]), .Y(s2[0]));
  hc_inv_1 u3_0 (.A(s2[0]), .Y(s3[0]));
  hc_inv_1 u4_0 (.A(s3[0]), .Y(s4[0]));
  hc_inv_1 u5_0 (.A(s4[0]), .Y(y[0]));

  hc_inv_1 u1_1 (.A(a[1]), .Y(s1[1]));
  hc_inv_1 u2_1 (.A(s1[1]), .Y(s2[1]));
  hc_inv_1 u3_1 (.A(s2[1]), .Y(s3[1]));
  hc_inv_1 u4_1 (.A(s3[1]), .Y(s4[1]));
  hc_inv_1 u5_1 (.A(s4[1]), .Y(y[1]));

  hc_inv_1 u1_2 (.A(a[2]), .Y(s1[2]));
  hc_inv_1 u2_2 (.A(s1[2]), .Y(s2[2]));
  hc_inv_1 u3_2 (.A(s2[2]), .Y(s3[2]));
  hc_inv_1 u4_2 (.A(s3[2]), .Y(s4[2]));
  hc_inv_1 u5_2 (.A(s4[2]), .Y(y[2]));

  hc_inv_1 u1_3 (.A(a[3]), .Y(s1[3]));
  hc_inv_1 u2_3 (.A(s1[3]), .Y(s2[3]));
  hc_inv_1 u3_3 (.A(s2[3]), .Y(s3[3]));
  hc_inv_1 u4_3 (.A(s3[3]), .Y(s4[3]));
  hc_inv_1 u5_3 (.A(s4[3]), .Y(y[3]));

  // the stage outputs meet again in a NAND4 and an AOI21
  hc_nand4_1 u_nand (.A(s2[0]), .B(s2[1]), .C(s2[2]), .D(s2[3]), .Y(all_high));
  hc_aoi21_1 u_aoi (.A1(s3[0]), .A2(s3[1]), .B1(all_high), .Y(z));

  // the DCVSL twin on the complementary pairs s1 and s2, (a0 a1 + a2 a3) in dual rail
  hc_dcao22_1 u_dcao (.REQ(req), .A1(s1[0]), .A1_N(s2[0]), .A2(s1[1]), .A2_N(s2[1]),
                      .B1(s1[2]), .B1_N(s2[2]), .B2(s1[3]), .B2_N(s2[3]), .Q(q), .Q_N(q_n), .DONE(done));
endmodule
