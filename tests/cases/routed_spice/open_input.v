// Three kit cells for the routed_spice tests
module tiny (clk,
    d,
    bits);
 input clk;
 input d;
 output [1:0] bits;

 wire \state[0] ;

 sky130_fd_sc_hd__inv_1 first (.A(d),
    .Y(bits[0]));
 sky130_fd_sc_hd__dfrtp_1 \flop$q  (.CLK(clk),
    .D(bits[0]),
    .Q(\state[0] ),
    .RESET_B(d));
 sky130_fd_sc_hd__nand2_1 last (.A(\state[0] ),
    .B(),
    .Y(bits[1]));
endmodule
