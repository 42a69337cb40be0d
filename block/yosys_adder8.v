// The adder a designer would otherwise write: block/yosys_adder.tcl maps it into the kit's cells alone.
module yosys_adder8 (a, b, s, cout);
  input [7:0] a, b;
  output [7:0] s;
  output cout;

  assign {cout, s} = a + b;
endmodule
