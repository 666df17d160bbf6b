// Events per frame of the RTL on the RLSB-first step sequence, for the energy budget
`timescale 1ns/1ps
module tb_events;
    tb_activity bench ();

    // clock edges of each gate's output, and output changes of each register bank
    int root = 0, control = 0, search = 0, wake = 0, result = 0, high = 0, low = 0;
    int counter_bits = 0, dac_high = 0, dac_low = 0, search_state = 0, frame_state = 0, outputs = 0;
    always @(posedge bench.dut.root_clk)    root++;
    always @(posedge bench.dut.control_clk) control++;
    always @(posedge bench.dut.search_clk)  search++;
    always @(posedge bench.dut.wake_clk)    wake++;
    always @(posedge bench.dut.result_clk)  result++;
    always @(posedge bench.dut.high_clk)    high++;
    always @(posedge bench.dut.low_clk)     low++;

    function automatic int changed(input logic [31:0] old_value, input logic [31:0] new_value);
        return $countones(old_value ^ new_value);
    endfunction

    logic [4:0]  frame_cycle_before;
    logic [9:0]  high_before;
    logic [8:0]  low_before;
    logic [17:0] search_before;
    logic [3:0]  frame_before;
    logic [15:0] outputs_before;
    always @(bench.dut.frame_cycle) begin
        counter_bits += changed(32'(frame_cycle_before), 32'(bench.dut.frame_cycle));
        frame_cycle_before = bench.dut.frame_cycle;
    end
    always @(posedge bench.dut.root_clk) #5 begin
        dac_high += changed(32'(high_before), 32'({bench.dut.high_a, bench.dut.high_b}));
        high_before = {bench.dut.high_a, bench.dut.high_b};
        dac_low += changed(32'(low_before), 32'({bench.dut.low_a, bench.dut.low_b, bench.dut.state_lsb}));
        low_before = {bench.dut.low_a, bench.dut.low_b, bench.dut.state_lsb};
        search_state += changed(32'(search_before), 32'({bench.dut.phase, bench.dut.dir, bench.dut.upward,
            bench.dut.range_high, bench.dut.from_half, bench.dut.position, bench.dut.decisions, bench.dut.comp_en}));
        search_before = {bench.dut.phase, bench.dut.dir, bench.dut.upward, bench.dut.range_high,
            bench.dut.from_half, bench.dut.position, bench.dut.decisions, bench.dut.comp_en};
        frame_state += changed(32'(frame_before), 32'({bench.dut.in_frame, bench.dut.sample_request,
            bench.dut.valid, bench.dut.powered_down}));
        frame_before = {bench.dut.in_frame, bench.dut.sample_request, bench.dut.valid, bench.dut.powered_down};
        outputs += changed(32'(outputs_before), 32'({bench.dut.code, bench.dut.cycles, bench.dut.previous_mid}));
        outputs_before = {bench.dut.code, bench.dut.cycles, bench.dut.previous_mid};
    end

    // counts from the first sample edge, as the activity window
    int base[13];
    initial begin
        @(posedge bench.dut.sample);
        base = '{root, control, search, wake, result, high, low, counter_bits, dac_high, dac_low,
                 search_state, frame_state, outputs};
    end

    // the activity bench ends the run as its window closes
    final begin
        $display("events: %0d frames", bench.frames);
        $display("events.root_edges = %0.2f", real'(root - base[0]) / bench.frames);
        $display("events.control_edges = %0.2f", real'(control - base[1]) / bench.frames);
        $display("events.search_edges = %0.2f", real'(search - base[2]) / bench.frames);
        $display("events.wake_edges = %0.2f", real'(wake - base[3]) / bench.frames);
        $display("events.result_edges = %0.2f", real'(result - base[4]) / bench.frames);
        $display("events.high_edges = %0.2f", real'(high - base[5]) / bench.frames);
        $display("events.low_edges = %0.2f", real'(low - base[6]) / bench.frames);
        $display("events.counter_toggles = %0.2f", real'(counter_bits - base[7]) / bench.frames);
        $display("events.dac_high_toggles = %0.2f", real'(dac_high - base[8]) / bench.frames);
        $display("events.dac_low_toggles = %0.2f", real'(dac_low - base[9]) / bench.frames);
        $display("events.search_toggles = %0.2f", real'(search_state - base[10]) / bench.frames);
        $display("events.frame_toggles = %0.2f", real'(frame_state - base[11]) / bench.frames);
        $display("events.result_toggles = %0.2f", real'(outputs - base[12]) / bench.frames);
    end
endmodule
