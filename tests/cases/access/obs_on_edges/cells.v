module OBS_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule
