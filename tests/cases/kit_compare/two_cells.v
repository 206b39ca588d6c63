module two_cells (CLK,
    EN,
    NZ,
    D);
 input CLK;
 input EN;
 output NZ;
 input [1:0] D;

 wire word_set;

 TEST_AND2 enable_and (.A(word_set),
    .B(EN),
    .X(NZ));
 TEST_DOM_OR2 first_or (.A(D[0]),
    .B(D[1]),
    .CLK(CLK),
    .Y(word_set));
endmodule
