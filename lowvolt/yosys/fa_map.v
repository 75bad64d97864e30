module \$fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A, B, C;
  output [WIDTH-1:0] X, Y;
  wire [WIDTH-1:0] con, sn;
  genvar i;
  generate for (i = 0; i < WIDTH; i = i + 1) begin : fa
    `FA_CELL u (.A(A[i]), .B(B[i]), .CI(C[i]), .CON(con[i]), .SN(sn[i]));
  end endgenerate
  assign X = ~con;
  assign Y = ~sn;
endmodule
