// Latch-based clock gate, glitch-free: the enable is held while the clock is high
module clock_gate #(
    parameter int Drive = 1             // kit cell strength in the flow; no effect here
) (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gated_clk = clk & enable_latched;
endmodule
