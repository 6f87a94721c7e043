module small (clk, rst_n, cmp, other, out);
  input clk;
  input rst_n;
  input cmp;
  input [1:0] other;
  output [3:0] out;
  wire cmp_buffered;
  wire \gated[0] ;
  wire held;
  wire late;

  buf input1 (.A(cmp), .X(cmp_buffered));
  and2 gate (.A(cmp_buffered), .B(other[0]), .X(\gated[0] ));
  dff \first$_DFF_ (.CLK(clk), .D(cmp_buffered), .RESET_B(rst_n), .Q(out[0]));
  dff second (.CLK(clk), .D(\gated[0] ), .RESET_B(rst_n), .Q(held));
  latch third (.D(cmp), .GATE(clk), .Q(out[1]));
  dff next_cycle (.CLK(clk), .D(held), .RESET_B(cmp), .Q(late));
  dff unrelated (.CLK(clk), .D(other[1]), .RESET_B(rst_n), .Q(out[2]));
  assign out[3] = late;
endmodule
