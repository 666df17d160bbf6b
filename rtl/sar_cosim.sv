// sar_logic with one input and one output vector, for ngspice d_cosim
//
// d_cosim maps the first node of an instance's list to the vector's MSB, so the vectors are
// laid out to read in list order: clk first on the input side, dac[0] first on the output side.
module sar_cosim (
    input  logic [5:0]  pins_in,    // clk, rst_n, start, pd, msb_first, decision
    output logic [38:0] pins_out    // dac[0..19], sample, comp_en, vcm_fast, code[0..9], valid, cycles[0..4]
);
    logic [19:0] dac;
    logic [9:0]  code;
    logic [4:0]  cycles;
    logic        sample, comp_en, vcm_fast, valid;

    sar_logic logic_core (
        .clk       (pins_in[5]),
        .rst_n     (pins_in[4]),
        .start     (pins_in[3]),
        .pd        (pins_in[2]),
        .msb_first (pins_in[1]),
        .decision  (pins_in[0]),
        .dac       (dac),
        .sample    (sample),
        .comp_en   (comp_en),
        .vcm_fast  (vcm_fast),
        .code      (code),
        .valid     (valid),
        .cycles    (cycles)
    );

    // one line in the simulator's log a conversion, as it comes
    int unsigned conversions = 0;
    always @(posedge pins_in[5]) begin
        if (valid) begin
            $display("conversion %0d: code %0d, bit-cycles %0d", conversions, code, cycles);
            conversions <= conversions + 1;
        end
    end

    always_comb begin
        for (int k = 0; k < 20; k++) pins_out[38 - k] = dac[k];
        pins_out[18] = sample;
        pins_out[17] = comp_en;
        pins_out[16] = vcm_fast;
        for (int k = 0; k < 10; k++) pins_out[15 - k] = code[k];
        pins_out[5] = valid;
        for (int k = 0; k < 5; k++) pins_out[4 - k] = cycles[k];
    end
endmodule
