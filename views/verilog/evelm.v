// written by evelm char: functions, and specify delays from evelm_typ_1p20V_25C.lib at input transition 0.0966 ns and load 0.039 pF
`timescale 1ns/1ps

module ev_e_x1 (X, PS, G);
  output X;
  input PS, G;

  assign X = PS^G;

  specify
    if (G == 1'b0) (PS +=> X) = (0.2454, 0.2440);
    if (G == 1'b1) (PS -=> X) = (0.2577, 0.2005);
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
    if (G == 1'b0) (PS +=> X) = (0.1702, 0.2015);
    if (G == 1'b1) (PS -=> X) = (0.1826, 0.1527);
    ifnone (PS => X) = (0.1826, 0.2015);
    if (PS == 1'b0) (G +=> X) = (0.1778, 0.1908);
    if (PS == 1'b1) (G -=> X) = (0.1579, 0.1348);
    ifnone (G => X) = (0.1778, 0.1908);
  endspecify
endmodule

module ev_es_x1 (X, PS, G);
  output X;
  input PS, G;

  assign X = PS^G;

  specify
    if (G == 1'b0) (PS +=> X) = (0.2798, 0.2422);
    if (G == 1'b1) (PS -=> X) = (0.3094, 0.2407);
    ifnone (PS => X) = (0.3094, 0.2422);
    if (PS == 1'b0) (G +=> X) = (0.2864, 0.2433);
    if (PS == 1'b1) (G -=> X) = (0.3097, 0.2429);
    ifnone (G => X) = (0.3097, 0.2433);
  endspecify
endmodule

module ev_fa_x1 (S, CO, A, B, CI);
  output S, CO;
  input A, B, CI;

  assign S = A^B^CI;
  assign CO = (A&B)|(CI&(A|B));

  specify
    if (B == 1'b0 && CI == 1'b0) (A +=> S) = (0.2939, 0.3084);
    if (B == 1'b0 && CI == 1'b1) (A -=> S) = (0.4189, 0.3410);
    if (B == 1'b1 && CI == 1'b0) (A -=> S) = (0.4109, 0.3537);
    if (B == 1'b1 && CI == 1'b1) (A +=> S) = (0.3287, 0.2521);
    ifnone (A => S) = (0.4189, 0.3537);
    if (A == 1'b0 && CI == 1'b0) (B +=> S) = (0.2941, 0.3088);
    if (A == 1'b0 && CI == 1'b1) (B -=> S) = (0.4157, 0.3411);
    if (A == 1'b1 && CI == 1'b0) (B -=> S) = (0.4120, 0.3516);
    if (A == 1'b1 && CI == 1'b1) (B +=> S) = (0.3318, 0.2534);
    ifnone (B => S) = (0.4157, 0.3516);
    if (A == 1'b0 && B == 1'b0) (CI +=> S) = (0.3033, 0.3148);
    if (A == 1'b0 && B == 1'b1) (CI -=> S) = (0.4132, 0.3442);
    if (A == 1'b1 && B == 1'b0) (CI -=> S) = (0.4132, 0.3408);
    if (A == 1'b1 && B == 1'b1) (CI +=> S) = (0.3384, 0.2658);
    ifnone (CI => S) = (0.4132, 0.3442);
    if (B == 1'b0 && CI == 1'b1) (A +=> CO) = (0.3131, 0.2882);
    if (B == 1'b1 && CI == 1'b0) (A +=> CO) = (0.3184, 0.2868);
    ifnone (A +=> CO) = (0.3184, 0.2882);
    if (A == 1'b0 && CI == 1'b1) (B +=> CO) = (0.3128, 0.2835);
    if (A == 1'b1 && CI == 1'b0) (B +=> CO) = (0.3161, 0.2880);
    ifnone (B +=> CO) = (0.3161, 0.2880);
    if (A == 1'b0 && B == 1'b1) (CI +=> CO) = (0.3130, 0.2885);
    if (A == 1'b1 && B == 1'b0) (CI +=> CO) = (0.3126, 0.2883);
    ifnone (CI +=> CO) = (0.3130, 0.2885);
  endspecify
endmodule

module ev_g_x1 (X, G, P, H);
  output X;
  input G, P, H;

  assign X = G|(P&H);

  specify
    if (P == 1'b0 && H == 1'b0) (G +=> X) = (0.2564, 0.1939);
    if (P == 1'b0 && H == 1'b1) (G +=> X) = (0.2609, 0.2197);
    if (P == 1'b1 && H == 1'b0) (G +=> X) = (0.2546, 0.2087);
    ifnone (G +=> X) = (0.2609, 0.2197);
    if (G == 1'b0 && H == 1'b1) (P +=> X) = (0.2502, 0.2210);
    ifnone (P +=> X) = (0.2502, 0.2210);
    if (G == 1'b0 && P == 1'b1) (H +=> X) = (0.2472, 0.2101);
    ifnone (H +=> X) = (0.2472, 0.2101);
  endspecify
endmodule

module ev_gs_x1 (X, G, P, H);
  output X;
  input G, P, H;

  assign X = G|(P&H);

  specify
    if (P == 1'b0 && H == 1'b0) (G +=> X) = (0.2529, 0.2180);
    if (P == 1'b0 && H == 1'b1) (G +=> X) = (0.2553, 0.2409);
    if (P == 1'b1 && H == 1'b0) (G +=> X) = (0.2513, 0.2316);
    ifnone (G +=> X) = (0.2553, 0.2409);
    if (G == 1'b0 && H == 1'b1) (P +=> X) = (0.2685, 0.2312);
    ifnone (P +=> X) = (0.2685, 0.2312);
    if (G == 1'b0 && P == 1'b1) (H +=> X) = (0.2657, 0.2224);
    ifnone (H +=> X) = (0.2657, 0.2224);
  endspecify
endmodule

module ev_p_x1 (X, P, Q);
  output X;
  input P, Q;

  assign X = P&Q;

  specify
    if (Q == 1'b1) (P +=> X) = (0.2733, 0.2462);
    ifnone (P +=> X) = (0.2733, 0.2462);
    if (P == 1'b1) (Q +=> X) = (0.3068, 0.2945);
    ifnone (Q +=> X) = (0.3068, 0.2945);
  endspecify
endmodule

module ev_ps_x1 (X, P, Q);
  output X;
  input P, Q;

  assign X = P&Q;

  specify
    if (Q == 1'b1) (P +=> X) = (0.2659, 0.2201);
    ifnone (P +=> X) = (0.2659, 0.2201);
    if (P == 1'b1) (Q +=> X) = (0.2691, 0.2250);
    ifnone (Q +=> X) = (0.2691, 0.2250);
  endspecify
endmodule

module ev_s_x1 (X, PS, P, G);
  output X;
  input PS, P, G;

  assign X = PS^(P&G);

  specify
    if (P == 1'b0 && G == 1'b0) (PS +=> X) = (0.3070, 0.2105);
    if (P == 1'b0 && G == 1'b1) (PS +=> X) = (0.3093, 0.2240);
    if (P == 1'b1 && G == 1'b0) (PS +=> X) = (0.3093, 0.2240);
    if (P == 1'b1 && G == 1'b1) (PS -=> X) = (0.2815, 0.2160);
    ifnone (PS => X) = (0.3093, 0.2240);
    if (PS == 1'b0 && G == 1'b1) (P +=> X) = (0.3188, 0.2661);
    if (PS == 1'b1 && G == 1'b1) (P -=> X) = (0.3517, 0.2653);
    ifnone (P => X) = (0.3517, 0.2661);
    if (PS == 1'b0 && P == 1'b1) (G +=> X) = (0.3170, 0.2613);
    if (PS == 1'b1 && P == 1'b1) (G -=> X) = (0.3470, 0.2635);
    ifnone (G => X) = (0.3470, 0.2635);
  endspecify
endmodule

module ev_ss_x1 (X, PS, P, G);
  output X;
  input PS, P, G;

  assign X = PS^(P&G);

  specify
    if (P == 1'b0 && G == 1'b0) (PS +=> X) = (0.2824, 0.2357);
    if (P == 1'b0 && G == 1'b1) (PS +=> X) = (0.2825, 0.2357);
    if (P == 1'b1 && G == 1'b0) (PS +=> X) = (0.2825, 0.2357);
    if (P == 1'b1 && G == 1'b1) (PS -=> X) = (0.3088, 0.2719);
    ifnone (PS => X) = (0.3088, 0.2719);
    if (PS == 1'b0 && G == 1'b1) (P +=> X) = (0.3944, 0.3365);
    if (PS == 1'b1 && G == 1'b1) (P -=> X) = (0.3377, 0.3248);
    ifnone (P => X) = (0.3944, 0.3365);
    if (PS == 1'b0 && P == 1'b1) (G +=> X) = (0.3912, 0.3321);
    if (PS == 1'b1 && P == 1'b1) (G -=> X) = (0.3332, 0.3214);
    ifnone (G => X) = (0.3912, 0.3321);
  endspecify
endmodule
