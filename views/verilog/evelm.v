// evelm functional models, kept here as source until the characteriser writes this file with specify delays
`timescale 1ns/1ps

module ev_e_x1 (X, PS, G);
  output X;
  input PS, G;

  xor (X, PS, G);
endmodule

module ev_g_x1 (X, G, P, H);
  output X;
  input G, P, H;
  wire carry;

  and (carry, P, H);
  or (X, G, carry);
endmodule

module ev_p_x1 (X, P, Q);
  output X;
  input P, Q;

  and (X, P, Q);
endmodule

module ev_s_x1 (X, PS, P, G);
  output X;
  input PS, P, G;
  wire select;

  and (select, P, G);
  xor (X, PS, select);
endmodule
