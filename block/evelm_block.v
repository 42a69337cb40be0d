// 8-bit ELM adder between operand and result registers
module evelm_block (
  input clk,
  input rst_n,
  input [7:0] a,
  input [7:0] b,
  output [7:0] s,
  output cout
);
  wire [7:0] a_q;
  wire [7:0] b_q;
  wire [7:0] sum;
  wire carry;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : slice
      sg13g2_dfrbpq_1 a_reg (.CLK(clk), .D(a[i]), .RESET_B(rst_n), .Q(a_q[i]));
      sg13g2_dfrbpq_1 b_reg (.CLK(clk), .D(b[i]), .RESET_B(rst_n), .Q(b_q[i]));
      sg13g2_dfrbpq_1 s_reg (.CLK(clk), .D(sum[i]), .RESET_B(rst_n), .Q(s[i]));
    end
  endgenerate

  sg13g2_dfrbpq_1 cout_reg (.CLK(clk), .D(carry), .RESET_B(rst_n), .Q(cout));

  elm_adder8_hybrid u_adder (.a(a_q), .b(b_q), .s(sum), .cout(carry));
endmodule
