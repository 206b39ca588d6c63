// Testbench of the routed zero_detect16 against EN & (D != 0), on the cells' Verilog models.
`timescale 1ns / 1ps

module zero_detect16_tb;

  reg         clock;
  reg         enable;
  reg  [15:0] data;
  wire        not_zero;
  wire        zero;
  supply1     vdd;
  supply0     vss;

  integer seed;
  integer index;
  integer checked;
  integer bit_index;

  // The routed netlist has supply ports, and a constant input sits on one of them.
  zero_detect16 dut (.CLK(clock), .EN(enable), .D(data), .NZ(not_zero), .Z(zero), .VDD(vdd), .VSS(vss));

  // One cycle: EN and D change while CLK is low, and both outputs are compared in precharge and in evaluation.
  task cycle(input [15:0] word, input enabled);
    reg expected;
    begin
      clock = 1'b0;
      #5;
      if (not_zero !== 1'b0 || zero !== 1'b1)
        $fatal(1, "precharge before D=%h EN=%b: NZ=%b Z=%b, expected NZ=0 Z=1", word, enabled, not_zero, zero);
      data = word;
      enable = enabled;
      #5;
      clock = 1'b1;
      #5;
      expected = enabled & (word != 16'h0000);
      if (not_zero !== expected || zero !== !expected)
        $fatal(1, "evaluate D=%h EN=%b: NZ=%b Z=%b, expected NZ=%b Z=%b", word, enabled, not_zero, zero,
               expected, !expected);
      checked = checked + 1;
      clock = 1'b0;
      #5;
    end
  endtask

  task both(input [15:0] word);
    begin
      cycle(word, 1'b0);
      cycle(word, 1'b1);
    end
  endtask

  initial begin
    checked = 0;
    seed = 7919;

    // The models wake on a change, so CLK leaves x only once they wait for it.
    #1;
    clock = 1'b0;
    enable = 1'b0;
    data = 16'h0000;

    // EDGE WORDS
    // A zero word follows every other word, because a cell that never precharges holds its Y high from the word
    // before, and only a zero word shows it.
    both(16'h0000);
    for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin
      both(16'h0001 << bit_index);
      both(16'h0000);
    end
    both(16'hffff);
    both(16'h0000);

    // RANDOM WORDS
    for (index = 0; index < 200; index = index + 1) begin
      both($random(seed));
      both(16'h0000);
    end

    $display("zero_detect16_tb: %0d evaluations passed", checked);
    $finish;
  end

endmodule
