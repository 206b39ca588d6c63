// Static inverter.
`timescale 1ns / 1ps

module INV_X1 (
  input  A,
  output Y
);

  assign Y = ~A;

endmodule
