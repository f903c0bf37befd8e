module M2_LEFT_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule

module M2_RIGHT_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule

module M2_BOTTOM_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule

module M2_TOP_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule

module M3_TOP_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule

module M1_LEFT_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule

module M1_RIGHT_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule

module M1_BOTTOM_X1 (
`ifdef USE_POWER_PINS
  inout VDD,
  inout VSS,
`endif
  input A
);
endmodule
