// Routed sar_logic on the kit's Verilog cells with the model's decisions replayed by time
//
// The same sources as the transistor-level step run: CLK at 2 MHz, RST_N released at
// +release_ns, START high, and DECISION from +decisions (one 'time_ns value' pair a line, in
// time order). Every VALID is printed with the code read 200 ns after it, so that
// flow/spice_power.py can check that the routed netlist gives the model's codes before the
// long transistor-level run.
`timescale 1ns/1ps
module tb_replay;
    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b1, pd = 1'b0, msb_first = 1'b0;
    logic        decision = 1'b0;
    logic [19:0] dac;
    logic        sample, comp_en, vcm_fast, valid;
    logic [9:0]  code;
    logic [4:0]  cycles;

    sar_logic dut (.*);

    initial begin
        #0.5 clk = 1'b1;
        forever #250 clk = ~clk;
    end

    real release_ns, stop_ns;
    initial begin
        if (!$value$plusargs("release_ns=%f", release_ns) || !$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "tb_replay: give +release_ns and +stop_ns");
        #(release_ns) rst_n = 1'b1;
    end

    initial begin
        string path;
        int    file, count, value;
        real   when;
        if (!$value$plusargs("decisions=%s", path)) $fatal(1, "tb_replay: no +decisions");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tb_replay: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %d\n", when, value);
            if (count != 2 || when < $realtime) $fatal(1, "tb_replay: unreadable or unordered line in %s", path);
            #(when - $realtime) decision = value[0];
        end
        $fclose(file);
    end

    always @(posedge valid) begin
        realtime rose;
        rose = $realtime;
        #200;
        $display("valid %.3f %0d %0d", rose, valid, $isunknown(code) ? -1 : int'(code));
    end

    initial begin
        #1;
        #(stop_ns - 1.0);
        $display("tb_replay: stopped at %.3f ns", $realtime);
        $finish;
    end
endmodule
