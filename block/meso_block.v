// Routed block: eight channels, each an inverter pair, an isolation cell and
// a level shifter, so that shifters sit beside each other and beside lv cells.
// BUF_X4 drives the isolation enable of all channels, and INV_X4 is the second
// inverter of the even channels. TAP_X1 is placed by tapcell in block/flow.tcl.
// VDDH and VSSH are block pins; flow.tcl connects them to each LSUP_X1.
module meso_block (
  input  [7:0] din,
  input        iso,
  output [7:0] dout,
  inout        VDDH,
  inout        VSSH
);

  wire [7:0] din_n;
  wire [7:0] data;
  wire [7:0] held;
  wire       iso_x;

  BUF_X4   u_iso_buf (.A(iso), .X(iso_x));

  INV_X1   u_inv_a0 (.A(din[0]), .Y(din_n[0]));
  INV_X4   u_inv_b0 (.A(din_n[0]), .Y(data[0]));
  ISOLO_X1 u_iso0   (.D(data[0]), .ISO(iso_x), .Y(held[0]));
  LSUP_X1  u_ls0    (.A(held[0]), .X(dout[0]));
  INV_X1   u_inv_a1 (.A(din[1]), .Y(din_n[1]));
  INV_X1   u_inv_b1 (.A(din_n[1]), .Y(data[1]));
  ISOLO_X1 u_iso1   (.D(data[1]), .ISO(iso_x), .Y(held[1]));
  LSUP_X1  u_ls1    (.A(held[1]), .X(dout[1]));
  INV_X1   u_inv_a2 (.A(din[2]), .Y(din_n[2]));
  INV_X4   u_inv_b2 (.A(din_n[2]), .Y(data[2]));
  ISOLO_X1 u_iso2   (.D(data[2]), .ISO(iso_x), .Y(held[2]));
  LSUP_X1  u_ls2    (.A(held[2]), .X(dout[2]));
  INV_X1   u_inv_a3 (.A(din[3]), .Y(din_n[3]));
  INV_X1   u_inv_b3 (.A(din_n[3]), .Y(data[3]));
  ISOLO_X1 u_iso3   (.D(data[3]), .ISO(iso_x), .Y(held[3]));
  LSUP_X1  u_ls3    (.A(held[3]), .X(dout[3]));
  INV_X1   u_inv_a4 (.A(din[4]), .Y(din_n[4]));
  INV_X4   u_inv_b4 (.A(din_n[4]), .Y(data[4]));
  ISOLO_X1 u_iso4   (.D(data[4]), .ISO(iso_x), .Y(held[4]));
  LSUP_X1  u_ls4    (.A(held[4]), .X(dout[4]));
  INV_X1   u_inv_a5 (.A(din[5]), .Y(din_n[5]));
  INV_X1   u_inv_b5 (.A(din_n[5]), .Y(data[5]));
  ISOLO_X1 u_iso5   (.D(data[5]), .ISO(iso_x), .Y(held[5]));
  LSUP_X1  u_ls5    (.A(held[5]), .X(dout[5]));
  INV_X1   u_inv_a6 (.A(din[6]), .Y(din_n[6]));
  INV_X4   u_inv_b6 (.A(din_n[6]), .Y(data[6]));
  ISOLO_X1 u_iso6   (.D(data[6]), .ISO(iso_x), .Y(held[6]));
  LSUP_X1  u_ls6    (.A(held[6]), .X(dout[6]));
  INV_X1   u_inv_a7 (.A(din[7]), .Y(din_n[7]));
  INV_X1   u_inv_b7 (.A(din_n[7]), .Y(data[7]));
  ISOLO_X1 u_iso7   (.D(data[7]), .ISO(iso_x), .Y(held[7]));
  LSUP_X1  u_ls7    (.A(held[7]), .X(dout[7]));

endmodule
