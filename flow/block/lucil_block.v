// lucil_block: the spine block of issue 2, item 7. Written by hand: a chain of twelve inv_x1
// between input port a and output port y (an even count, so y follows a). Tap and fill1
// cells are added by the place-and-route script; power nets are connected there.
module lucil_block (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11;
  inv_x1 u0 (.A(a), .Y(n1));
  inv_x1 u1 (.A(n1), .Y(n2));
  inv_x1 u2 (.A(n2), .Y(n3));
  inv_x1 u3 (.A(n3), .Y(n4));
  inv_x1 u4 (.A(n4), .Y(n5));
  inv_x1 u5 (.A(n5), .Y(n6));
  inv_x1 u6 (.A(n6), .Y(n7));
  inv_x1 u7 (.A(n7), .Y(n8));
  inv_x1 u8 (.A(n8), .Y(n9));
  inv_x1 u9 (.A(n9), .Y(n10));
  inv_x1 u10 (.A(n10), .Y(n11));
  inv_x1 u11 (.A(n11), .Y(y));
endmodule
