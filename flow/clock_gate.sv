// Kit clock gate for synthesis, in place of rtl/clock_gate.sv
module clock_gate #(
    parameter int Drive = 1
) (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
    // same latch (open while CLK is low) and AND as the RTL gate, with the enable checks in Liberty
    if (Drive == 2) begin : double_drive
        sky130_fd_sc_hd__dlclkp_2 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
    end else begin : single_drive
        sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
    end
endmodule
