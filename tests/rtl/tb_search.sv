// Search of sar_logic against an ideal comparator: codes, bit-cycles, skipped trials, residue
`timescale 1ns/1ps
module tb_search;
    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, pd = 1'b0, msb_first = 1'b0;
    logic        decision = 1'b0;
    logic [19:0] dac;
    logic        sample, comp_en, vcm_fast, valid;
    logic [9:0]  code;
    logic [4:0]  cycles;

    sar_logic dut (.*);

    always #250 clk = ~clk;

    // input as an ideal code, beyond full scale too
    int input_code = 512;
    int code_errors = 0, cycle_errors = 0, known_trials = 0, residue_errors = 0, conversions = 0, overruns = 0;
    int max_cycles = 0, lower = 0, upper = 1023;

    // comparator offset and noise in LSB (+offset_lsb, +noise_lsb, +seed); the input sits at
    // the centre of its code, and the decision is taken on input + noise - offset
    real offset_lsb = 0.0, noise_lsb = 0.0;
    int unsigned noise_state = 32'd1;
    bit ideal_comparator = 1'b1;

    // xorshift32, the same sequence on every simulator
    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 17;
        noise_state ^= noise_state << 5;
        return (real'(noise_state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    function automatic int threshold(input logic [19:0] lines);
        int value;
        value = int'(lines[18]);
        for (int k = 2; k <= 9; k++)
            value += (1 << (k - 1)) * (int'(lines[2*(9-k)]) + int'(lines[2*(9-k) + 1]));
        value += int'(lines[16]) + int'(lines[17]);
        return value + int'(lines[19]);
    endfunction

    // comparator, fired on the falling edge
    always @(negedge clk) if (comp_en) begin
        int trial, residue, limit;
        bit above;
        trial = threshold(dac);
        if (ideal_comparator)
            above = input_code >= trial;
        else
            above = real'(input_code) + 0.5 + noise_lsb * gaussian() - offset_lsb >= real'(trial);
        residue = input_code - trial;
        limit = 512 + overrange(input_code) + int'($ceil(offset_lsb < 0 ? -offset_lsb : offset_lsb));
        if (ideal_comparator && (trial <= lower || trial > upper)) known_trials++;
        // inputs beyond full scale may add their own overrange
        if (residue > limit || residue < -limit) residue_errors++;
        decision <= above;
        if (above) lower = trial;
        else       upper = trial - 1;
    end

    always @(negedge sample) begin
        lower = 0;
        upper = 1023;
    end

    function automatic int overrange(input int value);
        return value < 0 ? -value : (value > 1023 ? value - 1023 : 0);
    endfunction

    function automatic int ideal(input int value);
        return value < 0 ? 0 : (value > 1023 ? 1023 : value);
    endfunction

    // offset-shifted ideal code of an input at the centre of its code
    function automatic int shifted(input int value);
        return ideal(int'($floor(real'(value) + 0.5 - offset_lsb)));
    endfunction

    task automatic convert(input int value, input int expected_cycles = -1);
        int expected, error;
        input_code = value;
        @(posedge valid);
        conversions++;
        expected = ideal_comparator ? ideal(value) : shifted(value);
        error = int'(code) - expected;
        // with offset and noise a code may land one step off near its transition
        if (ideal_comparator ? error != 0 : (error > 1 || error < -1)) begin
            if (code_errors < 10) $display("FAIL code: input %0d gave %0d, expected %0d", value, code, expected);
            code_errors++;
        end
        if (cycles > max_cycles) max_cycles = cycles;
        // a search cut off by the frame's end posts 28 bit-cycles
        if (cycles == 5'd28) overruns++;
        if (ideal_comparator && expected_cycles >= 0 && cycles != 5'(expected_cycles)) begin
            $display("FAIL cycles: to %0d took %0d, expected %0d", value, cycles, expected_cycles);
            cycle_errors++;
        end
        if (!msb_first && cycles > 22) cycle_errors++;
        if (msb_first && cycles != 10) cycle_errors++;
    endtask

    int step, first;
    int idle_errors = 0, pd_errors = 0, wake_errors = 0, fast_cycles = 0;
    time pd_fall;
    localparam logic [19:0] S0Lines = 20'b0101_0101_0101_0101_0101;
    initial begin
        if (!$value$plusargs("step=%d", step)) step = 1;
        if ($value$plusargs("offset_lsb=%f", offset_lsb)) ideal_comparator = 1'b0;
        if ($value$plusargs("noise_lsb=%f", noise_lsb)) ideal_comparator = 1'b0;
        if (!$value$plusargs("seed=%d", noise_state) || noise_state == 0) noise_state = 32'd1;
        if (!ideal_comparator)
            $display("comparator: offset %0.3f LSB, noise %0.3f LSB rms, seed %0d; known trials are not counted",
                     offset_lsb, noise_lsb, noise_state);
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        start = 1'b1;

        // named cases
        convert(17);
        convert(18, 4);
        convert(511);
        convert(514, 5);
        convert(1023);
        convert(1043);
        convert(0);
        convert(-20);

        // every previous code to every input, RLSB-first
        for (first = 0; first < 1024; first += step)
            for (int value = -21; value < 1045; value++) begin
                convert(first);
                convert(value);
            end

        // MSB-first
        msb_first = 1'b1;
        convert(17);
        convert(18, 10);
        for (int value = -21; value < 1045; value++) convert(value);

        // idle: with START low the switches stay open once the frame has ended
        msb_first = 1'b0;
        start = 1'b0;
        repeat (40) @(posedge clk);
        repeat (40) begin
            @(negedge clk);
            if (sample || comp_en) idle_errors++;
        end
        start = 1'b1;
        convert(300);

        // power-down in the middle of a search: parked at S0, nothing moves, no VALID
        input_code = 700;
        @(posedge comp_en);
        repeat (3) @(posedge clk);
        #10 pd = 1'b1;
        @(posedge clk);
        repeat (30) begin
            @(negedge clk);
            if (valid || comp_en || sample || dac !== S0Lines) pd_errors++;
        end
        #10 pd = 1'b0;
        pd_fall = $time;
        fork
            begin
                @(posedge sample);
                if ($time - pd_fall < 20 * 500) wake_errors++;
            end
            repeat (10) begin
                @(negedge clk);
                if (vcm_fast) fast_cycles++;
            end
        join
        if (fast_cycles != 4) wake_errors++;
        convert(700);

        $display("control: %0d idle errors, %0d power-down errors, %0d wake-up errors (vcm_fast for %0d cycles)",
                 idle_errors, pd_errors, wake_errors, fast_cycles);
        $display("search: %0d conversions, %0d code errors, %0d cycle errors, %0d known trials taken, %0d residues beyond 512 LSB, at most %0d bit-cycles, %0d overruns",
                 conversions, code_errors, cycle_errors, known_trials, residue_errors, max_cycles, overruns);
        if (code_errors + cycle_errors + known_trials + residue_errors + idle_errors + pd_errors + wake_errors == 0
            && overruns == 0)
            $display("1 passed, 0 failed");
        else
            $display("0 passed, 1 failed");
        $finish;
    end
endmodule
