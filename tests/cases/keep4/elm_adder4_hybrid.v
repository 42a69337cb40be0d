// written by evelm adder --bits 4 --style hybrid
module elm_adder4_hybrid (a, b, s, cout);
  input [3:0] a, b;
  output [3:0] s;
  output cout;

  wire p1;
  wire p2;
  wire p3;
  wire g0;
  wire g1;
  wire g2;
  wire g3;
  wire G_1_0;
  wire ps3_3_2;
  wire G_3_2;
  wire P_3_2;

  ev_e_x1 u_p0 (.X(s[0]), .PS(a[0]), .G(b[0]));
  ev_e_x1 u_p1 (.X(p1), .PS(a[1]), .G(b[1]));
  ev_e_x2 u_p2 (.X(p2), .PS(a[2]), .G(b[2]));
  ev_e_x2 u_p3 (.X(p3), .PS(a[3]), .G(b[3]));
  ev_ps_x1 u_g0 (.X(g0), .P(a[0]), .Q(b[0]));
  ev_ps_x1 u_g1 (.X(g1), .P(a[1]), .Q(b[1]));
  ev_ps_x1 u_g2 (.X(g2), .P(a[2]), .Q(b[2]));
  ev_ps_x1 u_g3 (.X(g3), .P(a[3]), .Q(b[3]));
  ev_e_x1 u_ps1_1_0 (.X(s[1]), .PS(p1), .G(g0));
  ev_g_x1 u_G_1_0 (.X(G_1_0), .G(g1), .P(p1), .H(g0));
  ev_e_x1 u_ps3_3_2 (.X(ps3_3_2), .PS(p3), .G(g2));
  ev_g_x1 u_G_3_2 (.X(G_3_2), .G(g3), .P(p3), .H(g2));
  ev_e_x1 u_ps2_3_0 (.X(s[2]), .PS(p2), .G(G_1_0));
  ev_s_x1 u_ps3_3_0 (.X(s[3]), .PS(ps3_3_2), .P(p2), .G(G_1_0));
  ev_ps_x1 u_P_3_2 (.X(P_3_2), .P(p3), .Q(p2));
  ev_g_x1 u_G_3_0 (.X(cout), .G(G_3_2), .P(P_3_2), .H(G_1_0));
endmodule
