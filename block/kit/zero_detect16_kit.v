// Static 16-input zero detect in the kit's own cells, for comparison with zero_detect16.
`timescale 1ns / 1ps

module zero_detect16_kit (
  input         EN,
  input  [15:0] D,
  output        NZ,
  output        Z
);

  wire [3:0] nibble_set;
  wire       word_set;

  // FIRST LEVEL
  sg13g2_or4_1  first_or0 (.A(D[0]),  .B(D[1]),  .C(D[2]),  .D(D[3]),  .X(nibble_set[0]));
  sg13g2_or4_1  first_or1 (.A(D[4]),  .B(D[5]),  .C(D[6]),  .D(D[7]),  .X(nibble_set[1]));
  sg13g2_or4_1  first_or2 (.A(D[8]),  .B(D[9]),  .C(D[10]), .D(D[11]), .X(nibble_set[2]));
  sg13g2_or4_1  first_or3 (.A(D[12]), .B(D[13]), .C(D[14]), .D(D[15]), .X(nibble_set[3]));

  // SECOND LEVEL
  sg13g2_or4_1  second_or (.A(nibble_set[0]), .B(nibble_set[1]), .C(nibble_set[2]), .D(nibble_set[3]),
                           .X(word_set));

  // ENABLE AND OUTPUTS
  sg13g2_and2_1 enable_and (.A(word_set), .B(EN), .X(NZ));
  sg13g2_inv_1  output_inv (.A(NZ), .Y(Z));

endmodule
