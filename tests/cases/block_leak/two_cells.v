module two_cells (CLK,
    EN,
    Z,
    D,
    VSS,
    VDD);
 input CLK;
 input EN;
 output Z;
 input [1:0] D;
 inout VSS;
 inout VDD;

 wire gated;

 DOM_AND2 gate (.A(D[0]),
    .B(EN),
    .CLK(CLK),
    .Y(gated));
 INV_X1 inverter (.A(gated),
    .Y(Z));
endmodule
