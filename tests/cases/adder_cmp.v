// A 4-bit adder beside a 4-bit magnitude compare and an operand parity, combinational. The
// adder is its own module so that `lowvolt map --full-adders adder4` turns only its carry chain
// into full adders (FAx1); the compare and parity are left to ABC (XNOR2, MAJI, ...).
module adder4 (input [3:0] a, input [3:0] b, input ci, output [3:0] s, output co);
  assign {co, s} = a + b + ci;
endmodule

module compare4 (input [3:0] a, input [3:0] b, output eq, output gt, output p);
  assign p = ^{a, b};
  assign eq = a == b;
  assign gt = a > b;
endmodule

module adder_cmp (input [3:0] a, input [3:0] b, input ci, output [3:0] s, output co,
                  output eq, output gt, output p);
  adder4 add (.a(a), .b(b), .ci(ci), .s(s), .co(co));
  compare4 cmp (.a(a), .b(b), .eq(eq), .gt(gt), .p(p));
endmodule
