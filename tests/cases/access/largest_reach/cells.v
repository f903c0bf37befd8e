module LEFT_FIRST_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule

module RIGHT_FIRST_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule
