// A 4-bit hybrid ELM adder between registers, with the parity and a zero flag of its sum in the kit's cells.
// Only u_add is kept as written (EVELM_KEEP in config.mk); the resizer may change everything else.
module keep4 (clk, rst_n, a, b, s, cout, odd, zero);
  input clk, rst_n;
  input [3:0] a, b;
  output [3:0] s;
  output cout, odd, zero;

  wire [3:0] a_q, b_q, sum;
  wire carry;
  wire odd_low, odd_high, odd_sum, zero_sum;

  // operand registers
  sg13g2_dfrbpq_1 a_reg0 (.CLK(clk), .D(a[0]), .RESET_B(rst_n), .Q(a_q[0]));
  sg13g2_dfrbpq_1 a_reg1 (.CLK(clk), .D(a[1]), .RESET_B(rst_n), .Q(a_q[1]));
  sg13g2_dfrbpq_1 a_reg2 (.CLK(clk), .D(a[2]), .RESET_B(rst_n), .Q(a_q[2]));
  sg13g2_dfrbpq_1 a_reg3 (.CLK(clk), .D(a[3]), .RESET_B(rst_n), .Q(a_q[3]));
  sg13g2_dfrbpq_1 b_reg0 (.CLK(clk), .D(b[0]), .RESET_B(rst_n), .Q(b_q[0]));
  sg13g2_dfrbpq_1 b_reg1 (.CLK(clk), .D(b[1]), .RESET_B(rst_n), .Q(b_q[1]));
  sg13g2_dfrbpq_1 b_reg2 (.CLK(clk), .D(b[2]), .RESET_B(rst_n), .Q(b_q[2]));
  sg13g2_dfrbpq_1 b_reg3 (.CLK(clk), .D(b[3]), .RESET_B(rst_n), .Q(b_q[3]));

  elm_adder4_hybrid u_add (.a(a_q), .b(b_q), .s(sum), .cout(carry));

  // parity and zero flag of the sum
  sg13g2_xor2_1 odd_low_xor (.A(sum[0]), .B(sum[1]), .X(odd_low));
  sg13g2_xor2_1 odd_high_xor (.A(sum[2]), .B(sum[3]), .X(odd_high));
  sg13g2_xor2_1 odd_xor (.A(odd_low), .B(odd_high), .X(odd_sum));
  sg13g2_nor4_1 zero_nor (.A(sum[0]), .B(sum[1]), .C(sum[2]), .D(sum[3]), .Y(zero_sum));

  // result registers
  sg13g2_dfrbpq_1 s_reg0 (.CLK(clk), .D(sum[0]), .RESET_B(rst_n), .Q(s[0]));
  sg13g2_dfrbpq_1 s_reg1 (.CLK(clk), .D(sum[1]), .RESET_B(rst_n), .Q(s[1]));
  sg13g2_dfrbpq_1 s_reg2 (.CLK(clk), .D(sum[2]), .RESET_B(rst_n), .Q(s[2]));
  sg13g2_dfrbpq_1 s_reg3 (.CLK(clk), .D(sum[3]), .RESET_B(rst_n), .Q(s[3]));
  sg13g2_dfrbpq_1 cout_reg (.CLK(clk), .D(carry), .RESET_B(rst_n), .Q(cout));
  sg13g2_dfrbpq_1 odd_reg (.CLK(clk), .D(odd_sum), .RESET_B(rst_n), .Q(odd));
  sg13g2_dfrbpq_1 zero_reg (.CLK(clk), .D(zero_sum), .RESET_B(rst_n), .Q(zero));
endmodule
