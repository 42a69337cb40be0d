// Every adder of the library between its own operand and result registers, on one clock.
// Each adder is kept as written (EVELM_KEEP in block/config.mk), so its nets get their own routed capacitance.
module evelm_block (
  input clk,
  input rst_n,
  input [7:0] a,
  input [7:0] b,
  input cin,
  output [7:0] s_hybrid,
  output cout_hybrid,
  output [7:0] s_hybrid_x1,
  output cout_hybrid_x1,
  output [7:0] s_static,
  output cout_static,
  output [7:0] s_kit,
  output cout_kit,
  output [7:0] s_yosys,
  output cout_yosys,
  output [7:0] s_ripple,
  output cout_ripple
);

  // hybrid: the ELM adder we recommend
  wire [7:0] a_hybrid, b_hybrid, sum_hybrid;
  wire carry_hybrid;
  regs #(16) hybrid_in (.clk(clk), .rst_n(rst_n), .d({b, a}), .q({b_hybrid, a_hybrid}));
  elm_adder8_hybrid u_hybrid (.a(a_hybrid), .b(b_hybrid), .s(sum_hybrid), .cout(carry_hybrid));
  regs #(9) hybrid_out (.clk(clk), .rst_n(rst_n), .d({carry_hybrid, sum_hybrid}), .q({cout_hybrid, s_hybrid}));

  // hybrid_x1: the paper's hybrid cells at one drive
  wire [7:0] a_hybrid_x1, b_hybrid_x1, sum_hybrid_x1;
  wire carry_hybrid_x1;
  regs #(16) hybrid_x1_in (.clk(clk), .rst_n(rst_n), .d({b, a}), .q({b_hybrid_x1, a_hybrid_x1}));
  elm_adder8_hybrid_x1 u_hybrid_x1 (.a(a_hybrid_x1), .b(b_hybrid_x1), .s(sum_hybrid_x1), .cout(carry_hybrid_x1));
  regs #(9) hybrid_x1_out (.clk(clk), .rst_n(rst_n), .d({carry_hybrid_x1, sum_hybrid_x1}), .q({cout_hybrid_x1, s_hybrid_x1}));

  // static: the static twins
  wire [7:0] a_static, b_static, sum_static;
  wire carry_static;
  regs #(16) static_in (.clk(clk), .rst_n(rst_n), .d({b, a}), .q({b_static, a_static}));
  elm_adder8_static u_static (.a(a_static), .b(b_static), .s(sum_static), .cout(carry_static));
  regs #(9) static_out (.clk(clk), .rst_n(rst_n), .d({carry_static, sum_static}), .q({cout_static, s_static}));

  // kit: the ELM netlist in the kit's cells
  wire [7:0] a_kit, b_kit, sum_kit;
  wire carry_kit;
  regs #(16) kit_in (.clk(clk), .rst_n(rst_n), .d({b, a}), .q({b_kit, a_kit}));
  elm_adder8_kit u_kit (.a(a_kit), .b(b_kit), .s(sum_kit), .cout(carry_kit));
  regs #(9) kit_out (.clk(clk), .rst_n(rst_n), .d({carry_kit, sum_kit}), .q({cout_kit, s_kit}));

  // yosys: a + b by Yosys and ABC in the kit's cells
  wire [7:0] a_yosys, b_yosys, sum_yosys;
  wire carry_yosys;
  regs #(16) yosys_in (.clk(clk), .rst_n(rst_n), .d({b, a}), .q({b_yosys, a_yosys}));
  yosys_adder8 u_yosys (.a(a_yosys), .b(b_yosys), .s(sum_yosys), .cout(carry_yosys));
  regs #(9) yosys_out (.clk(clk), .rst_n(rst_n), .d({carry_yosys, sum_yosys}), .q({cout_yosys, s_yosys}));

  // ripple: ev_fa_x1 in a ripple, with carry-in
  wire [7:0] a_ripple, b_ripple, sum_ripple;
  wire carry_ripple;
  wire cin_ripple;
  regs #(17) ripple_in (.clk(clk), .rst_n(rst_n), .d({cin, b, a}), .q({cin_ripple, b_ripple, a_ripple}));
  ripple_adder8 u_ripple (.a(a_ripple), .b(b_ripple), .cin(cin_ripple), .s(sum_ripple), .cout(carry_ripple));
  regs #(9) ripple_out (.clk(clk), .rst_n(rst_n), .d({carry_ripple, sum_ripple}), .q({cout_ripple, s_ripple}));
endmodule

// one sg13g2_dfrbpq_1 a bit, reset low: bit i of d is flop[i].r
module regs #(parameter WIDTH = 1) (
  input clk,
  input rst_n,
  input [WIDTH-1:0] d,
  output [WIDTH-1:0] q
);
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : flop
      sg13g2_dfrbpq_1 r (.CLK(clk), .D(d[i]), .RESET_B(rst_n), .Q(q[i]));
    end
  endgenerate
endmodule
