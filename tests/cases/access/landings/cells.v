module ABOVE_FAR_X1 (
  input A
);
endmodule

module BELOW_FAR_X1 (
  input A
);
endmodule

module ABOVE_NEAR_X1 (
  input A
);
endmodule

module BELOW_NEAR_X1 (
  input A
);
endmodule

module BOTH_FAR_X1 (
  input A
);
endmodule

module BOTH_NEAR_X1 (
  input A
);
endmodule
