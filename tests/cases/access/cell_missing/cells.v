module TWO_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule

module GONE_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule
