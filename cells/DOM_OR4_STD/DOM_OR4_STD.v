// Footed domino OR of four inputs with a single keeper PMOS, precharged while CLK is low.
`timescale 1ns / 1ps

module DOM_OR4_STD (
  input      A,
  input      B,
  input      C,
  input      D,
  input      CLK,
  output reg Y
);

  // Y is held once X has discharged: a data input that falls during evaluation leaves Y high.
  always @(*) begin
    if (!CLK)
      Y = 1'b0;
    else if (A | B | C | D)
      Y = 1'b1;
  end

endmodule
