// Comparator decisions of the real-number model on the RLSB-first step sequence
//
// neve_sar_model with the RTL logic converts the +/-3 LSB step sequence of flow/tb_activity.sv
// with the clock and reset of the transistor-level bench of flow/spice_power.py. Every change of
// the model's comparator output, every VALID with its code and the power window (whole frames
// from the first sample edge) go to +out, from which the script builds the decision PWL.
module tb_decisions;
    timeunit 1ns;
    timeprecision 1ps;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b1, pd = 1'b0, msb_first = 1'b0;
    real         vinp = 0.0, vinn = 0.0, vref_charge, avdd_charge;
    logic [9:0]  code;
    logic        valid;
    logic [4:0]  cycles;
    logic [19:0] dac;
    logic        sample, comp_en, vcm_fast;

    neve_sar_model model (.*);

    localparam int Steps = 9;
    localparam int FrameCycles = 32;
    int sequence_codes[Steps] = '{508, 511, 514, 511, 508, 511, 514, 511, 508};

    // 2 MHz, first rising edge through mid-level at 0.5 ns as the SPICE source's 1 ns edge
    initial begin
        #0.5 clk = 1'b1;
        forever #250 clk = ~clk;
    end

    real release_ns;
    initial begin
        if (!$value$plusargs("release_ns=%f", release_ns)) $fatal(1, "tb_decisions: no +release_ns");
        #(release_ns) rst_n = 1'b1;
    end

    int file;
    initial begin
        string path;
        if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_decisions: no +out");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "tb_decisions: cannot write %s", path);
    end

    always @(model.decision) $fdisplay(file, "decision %.3f %0d", $realtime, model.decision);

    // input at the centre of its code
    task automatic set_code(input int value);
        real difference;
        difference = (real'(value) - 511.5) * 2.0 * model.vref / 1024.0;
        vinp = model.avdd / 2.0 + difference / 2.0;
        vinn = model.avdd / 2.0 - difference / 2.0;
    endtask

    realtime window_start = 0.0;
    initial begin
        @(posedge sample);
        window_start = $realtime;
    end

    int errors = 0;
    initial begin
        wait (model.loaded);
        $fdisplay(file, "decision 0.000 %0d", model.decision);
        foreach (sequence_codes[index]) begin
            set_code(sequence_codes[index]);
            @(posedge valid);
            #1;
            $fdisplay(file, "valid %.3f %0d", $realtime - 1.0, code);
            if (code !== 10'(sequence_codes[index])) errors++;
        end
        #(window_start + Steps * FrameCycles * 500.0 - $realtime);
        $fdisplay(file, "window %.3f %.3f", window_start, window_start + Steps * FrameCycles * 500.0);
        $fclose(file);
        if (errors != 0) $fatal(1, "tb_decisions: %0d codes off the sequence", errors);
        $display("tb_decisions: %0d conversions, window %.3f to %.3f us", Steps, window_start / 1000.0,
                 (window_start + Steps * FrameCycles * 500.0) / 1000.0);
        $finish;
    end
endmodule
