// Footed domino AND of two inputs, precharged while CLK is low.
`timescale 1ns / 1ps

module DOM_AND2 (
  input      A,
  input      B,
  input      CLK,
  output reg Y
);

  // Y is held once X has discharged: a data input that falls during evaluation leaves Y high.
  always @(*) begin
    if (!CLK)
      Y = 1'b0;
    else if (A & B)
      Y = 1'b1;
  end

endmodule
