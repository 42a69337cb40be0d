// evelm functional models; delays come once Liberty exists
`timescale 1ns/1ps

module ev_p_x1 (X, P, Q);
  output X;
  input P, Q;

  and (X, P, Q);
endmodule
