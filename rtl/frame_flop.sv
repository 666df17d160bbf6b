// Flip-flop of the ripple frame counter, with both outputs
module frame_flop (
    input  logic clock,
    input  logic clear_n,
    input  logic d,
    output logic q,
    output logic q_n
);
    always_ff @(posedge clock or negedge clear_n)
        if (!clear_n) q <= 1'b0;
        else          q <= d;

    assign q_n = ~q;
endmodule
