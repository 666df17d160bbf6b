// Kit flip-flop of the frame counter for synthesis, in place of rtl/frame_flop.sv
module frame_flop (
    input  logic clock,
    input  logic clear_n,
    input  logic d,
    output logic q,
    output logic q_n
);
    // Q_N clocks the next stage and nothing else; the fixed name lets the SDC find it
    sky130_fd_sc_hd__dfrbp_1 kit_flop (.CLK(clock), .D(d), .RESET_B(clear_n), .Q(q), .Q_N(q_n));
endmodule
