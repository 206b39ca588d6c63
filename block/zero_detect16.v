// Clocked zero detect of a 16-bit word in blade domino cells.
`timescale 1ns / 1ps

module zero_detect16 (
  input         CLK,
  input         EN,
  input  [15:0] D,
  output        NZ,
  output        Z
);

  wire [3:0] nibble_set;
  wire       word_set;

  // FIRST LEVEL
  // The last nibble takes the standard-keeper twin, so that the routed block holds every row cell of the library.
  DOM_OR4     first_or0 (.A(D[0]),  .B(D[1]),  .C(D[2]),  .D(D[3]),  .CLK(CLK), .Y(nibble_set[0]));
  DOM_OR4     first_or1 (.A(D[4]),  .B(D[5]),  .C(D[6]),  .D(D[7]),  .CLK(CLK), .Y(nibble_set[1]));
  DOM_OR4     first_or2 (.A(D[8]),  .B(D[9]),  .C(D[10]), .D(D[11]), .CLK(CLK), .Y(nibble_set[2]));
  DOM_OR4_STD first_or3 (.A(D[12]), .B(D[13]), .C(D[14]), .D(D[15]), .CLK(CLK), .Y(nibble_set[3]));

  // SECOND LEVEL
  DOM_OR4     second_or (.A(nibble_set[0]), .B(nibble_set[1]), .C(nibble_set[2]), .D(nibble_set[3]), .CLK(CLK),
                         .Y(word_set));

  // ENABLE AND OUTPUTS
  // The late input goes to A, which sits next to X, so that it does not wait for EN's series device.
  DOM_AND2    enable_and (.A(word_set), .B(EN), .CLK(CLK), .Y(NZ));
  INV_X1      output_inv (.A(NZ), .Y(Z));

endmodule
