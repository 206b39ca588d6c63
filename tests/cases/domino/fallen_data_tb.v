// Fallen-data sequence on DOM_OR4 and DOM_AND2: Y rises with the data while CLK is high and holds until CLK falls.
`timescale 1ns / 1ps

module fallen_data_tb;

  reg     clock;
  reg     data;
  integer failures = 0;
  wire or4_out;
  wire and2_out;

  DOM_OR4  or4  (.A(data), .B(1'b0), .C(1'b0), .D(1'b0), .CLK(clock), .Y(or4_out));
  DOM_AND2 and2 (.A(data), .B(1'b1), .CLK(clock), .Y(and2_out));

  task step(input clock_level, input data_level, input expected, input [8*24-1:0] phase);
    begin
      clock = clock_level;
      data = data_level;
      #5;
      if (or4_out !== expected) begin
        $display("DOM_OR4 %0s: CLK=%b A=%b gives Y=%b, expected %b", phase, clock, data, or4_out, expected);
        failures = failures + 1;
      end
      if (and2_out !== expected) begin
        $display("DOM_AND2 %0s: CLK=%b A=%b B=1 gives Y=%b, expected %b", phase, clock, data, and2_out, expected);
        failures = failures + 1;
      end
    end
  endtask

  initial begin
    step(1'b0, 1'b0, 1'b0, "precharge");
    step(1'b1, 1'b0, 1'b0, "eval-idle");
    step(1'b1, 1'b1, 1'b1, "evaluated");
    step(1'b1, 1'b0, 1'b1, "fallen data");
    step(1'b0, 1'b0, 1'b0, "precharge again");
    if (failures != 0)
      $fatal(1, "fallen_data_tb: %0d failures", failures);
    $display("fallen_data_tb: Y held until CLK fell");
    $finish;
  end

endmodule
