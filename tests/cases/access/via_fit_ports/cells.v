module WIDE_X1 (
  input A
);
endmodule

module SHORT_X1 (
  input A
);
endmodule

module TALL_X1 (
  input A
);
endmodule

module THIN_X1 (
  input A
);
endmodule

module SPLIT_X1 (
  input A
);
endmodule

module GAP_X1 (
  input A
);
endmodule
