// Small logic blocks that a synthesis run maps onto the library.

module inverter (a, y);
  input a;
  output y;

  assign y = ~a;
endmodule

module and_not (b, iso, z);
  input b, iso;
  output z;

  assign z = b & ~iso;
endmodule

module buffers (c, d, w, f);
  input c, d;
  output w, f;

  wire [3:0] chain;

  assign chain[0] = c;
  assign chain[1] = ~~chain[0];
  assign chain[2] = chain[1];
  assign chain[3] = ~~chain[2];
  assign w = chain[3];
  assign f = d;
endmodule

module fanout (a, b, y);
  input a;
  input [63:0] b;
  output [63:0] y;

  assign y = b & {64{~a}};
endmodule

module tree (a, b, y);
  input a;
  input [255:0] b;
  output [255:0] y;

  assign y = b & {256{~a}};
endmodule

module nand_bus (a, b, y);
  input a;
  input [63:0] b;
  output [63:0] y;

  assign y = ~(b & {64{a}});
endmodule
