// written by evelm char: functions, and specify delays from evelm_typ_1p20V_25C.lib at input transition 0.0966 ns and load 0.039 pF
`timescale 1ns/1ps

module ev_e_x1 (X, PS, G);
  output X;
  input PS, G;

  assign X = PS^G;

  specify
    if (G == 1'b0) (PS +=> X) = (0.2454, 0.2440);
    if (G == 1'b1) (PS -=> X) = (0.2577, 0.2003);
    ifnone (PS => X) = (0.2577, 0.2440);
    if (PS == 1'b0) (G +=> X) = (0.2523, 0.2321);
    if (PS == 1'b1) (G -=> X) = (0.2340, 0.1797);
    ifnone (G => X) = (0.2523, 0.2321);
  endspecify
endmodule

module ev_e_x2 (X, PS, G);
  output X;
  input PS, G;

  assign X = PS^G;

  specify
    if (G == 1'b0) (PS +=> X) = (0.1701, 0.2015);
    if (G == 1'b1) (PS -=> X) = (0.1825, 0.1527);
    ifnone (PS => X) = (0.1825, 0.2015);
    if (PS == 1'b0) (G +=> X) = (0.1777, 0.1909);
    if (PS == 1'b1) (G -=> X) = (0.1579, 0.1347);
    ifnone (G => X) = (0.1777, 0.1909);
  endspecify
endmodule

module ev_es_x1 (X, PS, G);
  output X;
  input PS, G;

  assign X = PS^G;

  specify
    if (G == 1'b0) (PS +=> X) = (0.2797, 0.2422);
    if (G == 1'b1) (PS -=> X) = (0.3094, 0.2407);
    ifnone (PS => X) = (0.3094, 0.2422);
    if (PS == 1'b0) (G +=> X) = (0.2863, 0.2433);
    if (PS == 1'b1) (G -=> X) = (0.3098, 0.2429);
    ifnone (G => X) = (0.3098, 0.2433);
  endspecify
endmodule

module ev_fa_x1 (S, CO, A, B, CI);
  output S, CO;
  input A, B, CI;

  assign S = A^B^CI;
  assign CO = (A&B)|(CI&(A|B));

  specify
    if ((B == 1'b0 && CI == 1'b0) || (B == 1'b1 && CI == 1'b1)) (A +=> S) = (0.3287, 0.3084);
    if ((B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)) (A -=> S) = (0.4189, 0.3537);
    ifnone (A => S) = (0.4189, 0.3537);
    if ((A == 1'b0 && CI == 1'b0) || (A == 1'b1 && CI == 1'b1)) (B +=> S) = (0.3318, 0.3088);
    if ((A == 1'b0 && CI == 1'b1) || (A == 1'b1 && CI == 1'b0)) (B -=> S) = (0.4157, 0.3516);
    ifnone (B => S) = (0.4157, 0.3516);
    if ((A == 1'b0 && B == 1'b0) || (A == 1'b1 && B == 1'b1)) (CI +=> S) = (0.3384, 0.3148);
    if ((A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)) (CI -=> S) = (0.4132, 0.3442);
    ifnone (CI => S) = (0.4132, 0.3442);
    ifnone (A +=> CO) = (0.3183, 0.2881);
    ifnone (B +=> CO) = (0.3161, 0.2881);
    ifnone (CI +=> CO) = (0.3130, 0.2885);
  endspecify
endmodule

module ev_g_x1 (X, G, P, H);
  output X;
  input G, P, H;

  assign X = G|(P&H);

  specify
    ifnone (G +=> X) = (0.2607, 0.2197);
    ifnone (P +=> X) = (0.2503, 0.2209);
    ifnone (H +=> X) = (0.2471, 0.2101);
  endspecify
endmodule

module ev_gs_x1 (X, G, P, H);
  output X;
  input G, P, H;

  assign X = G|(P&H);

  specify
    ifnone (G +=> X) = (0.2553, 0.2409);
    ifnone (P +=> X) = (0.2685, 0.2312);
    ifnone (H +=> X) = (0.2657, 0.2224);
  endspecify
endmodule

module ev_p_x1 (X, P, Q);
  output X;
  input P, Q;

  assign X = P&Q;

  specify
    ifnone (P +=> X) = (0.2732, 0.2461);
    ifnone (Q +=> X) = (0.3066, 0.2944);
  endspecify
endmodule

module ev_ps_x1 (X, P, Q);
  output X;
  input P, Q;

  assign X = P&Q;

  specify
    ifnone (P +=> X) = (0.2660, 0.2201);
    ifnone (Q +=> X) = (0.2691, 0.2250);
  endspecify
endmodule

module ev_s_x1 (X, PS, P, G);
  output X;
  input PS, P, G;

  assign X = PS^(P&G);

  specify
    if ((P == 1'b0 && G == 1'b0) || (P == 1'b0 && G == 1'b1) || (P == 1'b1 && G == 1'b0)) (PS +=> X) = (0.3093, 0.2240);
    if (P == 1'b1 && G == 1'b1) (PS -=> X) = (0.2815, 0.2161);
    ifnone (PS => X) = (0.3093, 0.2240);
    if (PS == 1'b0 && G == 1'b1) (P +=> X) = (0.3188, 0.2661);
    if (PS == 1'b1 && G == 1'b1) (P -=> X) = (0.3517, 0.2653);
    ifnone (P => X) = (0.3517, 0.2661);
    if (PS == 1'b0 && P == 1'b1) (G +=> X) = (0.3170, 0.2613);
    if (PS == 1'b1 && P == 1'b1) (G -=> X) = (0.3469, 0.2635);
    ifnone (G => X) = (0.3469, 0.2635);
  endspecify
endmodule

module ev_ss_x1 (X, PS, P, G);
  output X;
  input PS, P, G;

  assign X = PS^(P&G);

  specify
    if ((P == 1'b0 && G == 1'b0) || (P == 1'b0 && G == 1'b1) || (P == 1'b1 && G == 1'b0)) (PS +=> X) = (0.2824, 0.2357);
    if (P == 1'b1 && G == 1'b1) (PS -=> X) = (0.3088, 0.2718);
    ifnone (PS => X) = (0.3088, 0.2718);
    if (PS == 1'b0 && G == 1'b1) (P +=> X) = (0.3940, 0.3362);
    if (PS == 1'b1 && G == 1'b1) (P -=> X) = (0.3377, 0.3247);
    ifnone (P => X) = (0.3940, 0.3362);
    if (PS == 1'b0 && P == 1'b1) (G +=> X) = (0.3908, 0.3319);
    if (PS == 1'b1 && P == 1'b1) (G -=> X) = (0.3332, 0.3213);
    ifnone (G => X) = (0.3908, 0.3319);
  endspecify
endmodule
