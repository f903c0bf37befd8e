// Test block that brings the signal pins of INV_X1 and LSUP_X1 out for pin access.
module pin_access (
  input  inv_a,
  output inv_y,
  input  lsup_a,
  output lsup_x
);

  INV_X1  u_inv  (.A(inv_a), .Y(inv_y));
  LSUP_X1 u_lsup (.A(lsup_a), .X(lsup_x));

endmodule
