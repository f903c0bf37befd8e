module SUPPLY_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
  inout VDDH,
`endif
  input A
);
endmodule
