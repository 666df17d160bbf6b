// NEVE-SAR conversion logic: frame, RLSB-first and MSB-first searches, power-down
//
// A frame is 32 CLK cycles: the top plates track until the falling edge of cycle 3, the first
// decision of every conversion is taken at the sampling state S0 in cycle 4, and then one trial
// a cycle follows (DAC set on the rising edge, comparator fired on the falling edge, decision
// registered on the next rising edge). In RLSB-first mode the first decision is the range
// decision: the search starts from the recoded previous code when it agrees with that code's
// MSB, else from S0, tests DIR = 1 and DIR = 0, steps LSB-first toward the MSB and ends in a
// conventional search below the bit that overshot. The search state is the DAC register with a
// bit position; no bounds are held, because the interval left by the decisions is always the
// block below the overshoot bit. A trial whose answer is already known is never taken.
module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        pd,
    input  logic        msb_first,
    input  logic        decision,       // 1 = top_p > top_n, code goes up
    output logic [19:0] dac,
    output logic        sample,
    output logic        comp_en,
    output logic        vcm_fast,
    output logic [9:0]  code,
    output logic        valid,
    output logic [4:0]  cycles
);
    localparam logic [4:0] LastFrameCycle = 5'd31;
    localparam logic [4:0] HoldCycle      = 5'd2;   // sample request drops, switches open mid-cycle 3
    localparam logic [4:0] RangeCycle     = 5'd3;   // first decision fires in cycle 4
    localparam logic [4:0] WakeCycles     = 5'd20;  // no frame until 10 us after PD falls
    localparam logic [4:0] VcmFastCycles  = 5'd4;
    localparam logic [9:0] MidCode        = 10'd512;

    typedef enum logic [2:0] {
        IDLE, RANGE, DIR_UP, DIR_DOWN, TO_MSB, FINISH, MSB_SEARCH
    } phase_t;

    // search state: the DAC register, a bit position and four flags
    phase_t     phase;
    logic [9:5] high_a, high_b;         // bits 9..1: 00 = 0, 10 = 1/2, 11 = 1
    logic [4:1] low_a, low_b;
    wire  [9:1] state_a = {high_a, low_a};
    wire  [9:1] state_b = {high_b, low_b};
    logic       state_lsb;
    logic       dir;
    logic       upward;
    logic       range_high;             // range decision: code at or above 512
    logic       from_half;              // TO_MSB: the bit under trial was 1/2 before it moved
    logic [3:0] position;               // TO_MSB: bit under trial; FINISH, MSB_SEARCH: bit decided next
    logic [4:0] decisions;              // decisions so far, this one included

    // frame and result state
    logic       in_frame;
    logic       sample_request;
    logic       powered_down;
    logic [4:0] wake_count;
    logic       previous_mid;           // previous code reads 512: after reset and power-down

    // DAC lines: split halves of bits 9..2, bit 1 up and down, LSB, DIR
    always_comb begin
        for (int k = 2; k <= 9; k++) begin
            dac[2*(9-k)]     = state_a[k];
            dac[2*(9-k) + 1] = state_b[k];
        end
        dac[16] = state_a[1];
        dac[17] = state_b[1];
        dac[18] = state_lsb;
        dac[19] = dir;
    end

    // Root clock gate: CLK reaches nothing else. It closes one edge after PD rises, once every
    // bank is parked, and opens again on the first edge after PD falls.
    logic root_clk;
    wire  root_enable = !rst_n || !pd || !powered_down;
    clock_gate root_gate (.clk(clk), .enable(root_enable), .gated_clk(root_clk));

    // Frame counter: five flip-flops, bit 0 on the root clock, each further bit clocked by the
    // inverted output of the one below. It counts inside a frame and reads 0 outside one. PD
    // clears it, the ripple bits through their asynchronous clear. frame_clock carries the
    // inverted outputs to the next bit's clock pin and nowhere else.
    logic [4:0] frame_cycle, frame_clock;
    wire        ripple_clear_n = rst_n && !powered_down;

    frame_flop count_flop (.clock(root_clk), .clear_n(rst_n),
                           .d(rst_n && !pd && (frame_cycle[0] ^ in_frame)),
                           .q(frame_cycle[0]), .q_n(frame_clock[0]));
    for (genvar n = 1; n < 5; n++) begin : ripple
        frame_flop stage (.clock(frame_clock[n-1]), .clear_n(ripple_clear_n), .d(!frame_cycle[n]),
                          .q(frame_cycle[n]), .q_n(frame_clock[n]));
    end

    // recode of the previous code and value of the DAC code
    wire  [9:0] previous = previous_mid ? MidCode : code;
    logic [9:1] recoded_a, recoded_b;
    logic       recoded_lsb;
    rlsb_encode encoder (.code(previous), .half_a(recoded_a), .half_b(recoded_b), .lsb(recoded_lsb));

    logic [9:0] trial_value;
    rlsb_decode trial_decoder (.half_a(state_a), .half_b(state_b), .lsb(state_lsb), .code(trial_value));

    // start of the RLSB-first search: known by the range decision alone
    wire       range_bit   = (phase == RANGE) ? decision : range_high;
    wire       same_half   = (range_bit == previous[9]);
    wire [9:0] start_value = same_half ? previous : MidCode;
    wire       start_top   = range_bit ? (start_value == 10'd1023) : (start_value >= 10'd511);
    wire       start_above = !range_bit && !same_half;              // S0 over a lower-half range
    wire       start_floor = start_value == (range_bit ? MidCode : 10'd0);

    // Next trial. The candidate is the lowest bit that can still move in the search direction.
    // A candidate beyond the range, or a trial against it, leaves the block below its bit; a
    // block of one code is the result, else a conventional search of that block follows. Bit
    // positions are handled one-hot, so a trial touches only the slices next to its bit.
    logic       go_candidate, direction;
    logic [9:0] base_a, base_b;         // index 0 is the LSB, a = b

    always_comb begin
        base_a       = {state_a, state_lsb};
        base_b       = {state_b, state_lsb};
        direction    = upward;
        go_candidate = 1'b0;
        if (phase == RANGE && !msb_first && same_half) begin
            base_a = {recoded_a, recoded_lsb};
            base_b = {recoded_b, recoded_lsb};
        end
        case (phase)
            RANGE:    begin go_candidate = !msb_first && start_above; direction = 1'b0; end
            DIR_UP:   begin go_candidate = decision;                  direction = 1'b1; end
            DIR_DOWN: begin go_candidate = !decision;                 direction = 1'b0; end
            TO_MSB:   go_candidate = (decision == upward);
            default:  ;
        endcase
    end

    // candidate: first movable bit from the LSB
    wire  [9:0] movable = direction ? ~base_b : base_a;
    logic [9:0] candidate_hot;
    always_comb begin
        logic seen;
        seen = 1'b0;
        for (int k = 0; k < 10; k++) begin
            candidate_hot[k] = movable[k] && !seen;
            seen = seen || movable[k];
        end
    end
    wire       candidate_found = |movable;
    wire       candidate_half  = |(candidate_hot & base_a & ~base_b);
    wire [9:0] candidate_a     = direction ? (base_a | candidate_hot) : (base_a & ~candidate_hot);
    wire [9:0] candidate_b     = direction ? (base_b | candidate_hot) : (base_b & ~candidate_hot);

    logic [9:0] candidate_value;
    rlsb_decode candidate_decoder (.half_a(candidate_a[9:1]), .half_b(candidate_b[9:1]),
                                   .lsb(candidate_a[0]), .code(candidate_value));

    // beyond the range; a single code left when the last threshold passed sits next to its end
    wire candidate_beyond = direction ? (candidate_value >= (range_bit ? 10'd1023 : 10'd511))
                                      : (candidate_value <= (range_bit ? MidCode : 10'd0));
    wire beyond_single    = direction ? (trial_value == (range_bit ? 10'd1022 : 10'd510))
                                      : (trial_value == (range_bit ? 10'd513 : 10'd1));

    function automatic logic [3:0] bit_index(input logic [9:0] hot);
        bit_index = 4'd0;
        for (int k = 0; k < 10; k++)
            if (hot[k]) bit_index = bit_index | 4'(k);
    endfunction

    logic [9:0] position_hot;
    always_comb
        for (int k = 0; k < 10; k++) position_hot[k] = (position == 4'(k));

    phase_t     next_phase;
    logic [9:0] next_a, next_b;
    logic       next_dir, next_upward, next_from_half;
    logic [3:0] next_position;
    logic       search_done, last_bit_done, range_end_done;

    always_comb begin
        logic       go_finish, finish_half;
        logic [9:0] finish_hot, block_hot, step_hot;

        next_phase     = phase;
        next_a         = base_a;
        next_b         = base_b;
        next_dir       = dir;
        next_upward    = upward;
        next_from_half = from_half;
        next_position  = position;
        search_done    = 1'b0;
        last_bit_done  = 1'b0;
        range_end_done = 1'b0;
        go_finish      = 1'b0;
        finish_hot     = position_hot;
        finish_half    = from_half;
        step_hot       = position_hot >> 1;

        case (phase)
            RANGE:
                if (msb_first) begin
                    next_a[9]     = decision;
                    next_b[9]     = decision;
                    next_phase    = MSB_SEARCH;
                    next_position = 4'd8;
                end else if (!start_top) begin
                    next_phase = DIR_UP;
                    next_dir   = 1'b1;
                end else if (!start_above) begin
                    next_phase = DIR_DOWN;
                end
            DIR_UP:
                if (decision)         next_upward = 1'b1;
                else if (start_floor) search_done = 1'b1;
                else begin
                    next_phase = DIR_DOWN;
                    next_dir   = 1'b0;
                end
            DIR_DOWN:
                if (decision) search_done = 1'b1;
                else          next_upward = 1'b0;
            TO_MSB:
                if (decision != upward) go_finish = 1'b1;
            FINISH, MSB_SEARCH:
                if (position_hot[0]) begin
                    search_done   = 1'b1;
                    last_bit_done = 1'b1;
                end else begin
                    // decided bit takes the decision; in FINISH the bit below becomes the trial
                    next_a        = (next_a & ~position_hot) | (position_hot & {10{decision}});
                    next_b        = (next_b & ~position_hot) | (position_hot & {10{decision}});
                    if (phase == FINISH) begin
                        next_a = (next_a & ~step_hot) | (step_hot & {10{!upward}});
                        next_b = (next_b & ~step_hot) | (step_hot & {10{!upward}});
                    end
                    next_position = position - 4'd1;
                end
            default: ;
        endcase

        if (go_candidate) begin
            next_upward = direction;
            if (!candidate_found) search_done = 1'b1;     // no bit can move; not reached
            else begin
                next_a = candidate_a;
                next_b = candidate_b;
                if (candidate_beyond && beyond_single) begin
                    search_done    = 1'b1;
                    range_end_done = 1'b1;
                end else if (candidate_beyond) begin
                    go_finish   = 1'b1;
                    finish_hot  = candidate_hot;
                    finish_half = candidate_half;
                end else begin
                    next_phase     = TO_MSB;
                    next_position  = bit_index(candidate_hot);
                    next_from_half = candidate_half;
                    next_dir       = direction;
                end
            end
        end

        // block below the bit: 2^bit codes, or 2^(bit-1) when the bit moved from 1/2
        block_hot = finish_half ? (finish_hot >> 2) : (finish_hot >> 1);
        if (go_finish) begin
            if (block_hot == 10'd0) search_done = 1'b1;
            else begin
                next_a        = (next_a & ~block_hot) | (block_hot & {10{!next_upward}});
                next_b        = (next_b & ~block_hot) | (block_hot & {10{!next_upward}});
                next_position = bit_index(block_hot);
                next_phase    = FINISH;
                next_dir      = next_upward;
            end
        end
    end

    // Result, without an adder: the last bit takes the decision, a search that ran into the
    // range's end stops there, and every other search ends on the DAC's own value.
    wire [9:0] done_code = last_bit_done  ? {trial_value[9:1], decision}
                         : range_end_done ? {range_bit, {9{direction}}}
                         :                  trial_value;

    // Clock gates. Behind the root gate: the counter's bit 0, the falling-edge register of
    // sample, and the control and search gates, whose enables are true on every edge where one
    // of their registers can change. Wake and result sit behind the control gate, the two DAC
    // groups behind the search gate. Three invariants keep the enables short: the DAC is
    // parked at S0 with comp_en low whenever the phase is IDLE, vcm_fast is low whenever
    // wake_count is 0 or 20, and wake_count is 20 inside a frame. Every enable holds in reset,
    // because with RST_N low from time zero Verilator sees no reset edge, and in d_cosim the
    // registers are then reset by clock edges only.
    wire searching     = (phase != IDLE);
    wire range_start   = in_frame && frame_cycle == RangeCycle;
    wire search_step   = searching && !range_start;
    // the search's 28th decision falls on the frame's last edge; decisions stand in for the
    // counter there, so the DAC banks take nothing from the counter
    wire search_end    = search_step && (search_done || decisions == 5'(LastFrameCycle - RangeCycle));
    wire frame_edge    = !in_frame || frame_cycle == HoldCycle || frame_cycle == LastFrameCycle
                      || search_end || valid;
    wire control_enable = !rst_n || pd || powered_down || frame_edge;
    wire wake_enable    = !rst_n || wake_count != (pd ? 5'd0 : WakeCycles);
    wire result_enable  = !rst_n || search_end || (pd && !previous_mid);
    wire search_enable  = !rst_n || searching || range_start;

    // DAC groups on the next edge
    logic [9:0] dac_next_a, dac_next_b;
    always_comb begin
        dac_next_a = {state_a, state_lsb};
        dac_next_b = {state_b, state_lsb};
        if (!rst_n || pd || search_end) begin
            dac_next_a = 10'b1111111111;              // S0
            dac_next_b = 10'b0000000001;
        end else if (search_step) begin
            dac_next_a = next_a;
            dac_next_b = next_b;
        end
    end
    wire high_enable = !rst_n || dac_next_a[9:5] != state_a[9:5] || dac_next_b[9:5] != state_b[9:5];
    wire low_enable  = !rst_n || dac_next_a[4:1] != state_a[4:1] || dac_next_b[4:1] != state_b[4:1]
                    || dac_next_a[0] != state_lsb;

    logic control_clk, search_clk, wake_clk, result_clk, high_clk, low_clk;
    clock_gate control_gate (.clk(root_clk),    .enable(control_enable), .gated_clk(control_clk));
    // the search clock has 17 flip-flops and two gates to drive, and no tree
    clock_gate #(.Drive(2)) search_gate (.clk(root_clk), .enable(search_enable), .gated_clk(search_clk));
    clock_gate wake_gate    (.clk(control_clk), .enable(wake_enable),    .gated_clk(wake_clk));
    clock_gate result_gate  (.clk(control_clk), .enable(result_enable),  .gated_clk(result_clk));
    clock_gate high_gate    (.clk(search_clk),  .enable(high_enable),    .gated_clk(high_clk));
    clock_gate low_gate     (.clk(search_clk),  .enable(low_enable),     .gated_clk(low_clk));

    // frame state on the next edge
    logic next_in_frame, next_sample_request, next_valid;
    always_comb begin
        next_in_frame       = in_frame;
        next_sample_request = sample_request;
        next_valid          = valid;
        if (pd) begin
            next_in_frame       = 1'b0;
            next_sample_request = 1'b0;
            next_valid          = 1'b0;
        end else begin
            next_valid = search_end;
            if (!in_frame) begin
                if (start && wake_count == WakeCycles) begin
                    next_in_frame       = 1'b1;
                    next_sample_request = 1'b1;
                end
            end else begin
                if (frame_cycle == HoldCycle)
                    next_sample_request = 1'b0;
                if (frame_cycle == LastFrameCycle) begin
                    next_in_frame       = start;
                    next_sample_request = start;
                end
            end
            // track again after the decode
            if (search_end)
                next_sample_request = (frame_cycle != LastFrameCycle) || start;
        end
    end

    // control bank
    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            in_frame       <= 1'b0;
            sample_request <= 1'b0;
            valid          <= 1'b0;
            powered_down   <= 1'b0;
        end else begin
            in_frame       <= next_in_frame;
            sample_request <= next_sample_request;
            valid          <= next_valid;
            powered_down   <= pd;
        end
    end

    // wake bank
    always_ff @(posedge wake_clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_count <= 5'd0;
            vcm_fast   <= 1'b0;
        end else if (pd) begin
            wake_count <= 5'd0;
            vcm_fast   <= 1'b0;
        end else begin
            vcm_fast <= (wake_count < VcmFastCycles);
            if (wake_count < WakeCycles)
                wake_count <= wake_count + 5'd1;
        end
    end

    // search control bank
    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            dir        <= 1'b0;
            comp_en    <= 1'b0;
            upward     <= 1'b0;
            range_high <= 1'b0;
            from_half  <= 1'b0;
            position   <= 4'd0;
            decisions  <= 5'd0;
        end else if (pd || search_end) begin
            // abort or end: park at S0
            phase   <= IDLE;
            dir     <= 1'b0;
            comp_en <= 1'b0;
        end else if (range_start) begin
            phase     <= RANGE;
            comp_en   <= 1'b1;
            decisions <= 5'd1;
        end else if (searching) begin
            if (phase == RANGE) range_high <= decision;
            phase     <= next_phase;
            dir       <= next_dir;
            upward    <= next_upward;
            from_half <= next_from_half;
            position  <= next_position;
            decisions <= decisions + 5'd1;
        end
    end

    // DAC, upper and lower bits
    always_ff @(posedge high_clk or negedge rst_n) begin
        if (!rst_n) begin
            high_a <= '1;
            high_b <= '0;
        end else begin
            high_a <= dac_next_a[9:5];
            high_b <= dac_next_b[9:5];
        end
    end

    always_ff @(posedge low_clk or negedge rst_n) begin
        if (!rst_n) begin
            low_a     <= '1;
            low_b     <= '0;
            state_lsb <= 1'b1;
        end else begin
            low_a     <= dac_next_a[4:1];
            low_b     <= dac_next_b[4:1];
            state_lsb <= dac_next_a[0];
        end
    end

    // result bank
    always_ff @(posedge result_clk or negedge rst_n) begin
        if (!rst_n) begin
            previous_mid <= 1'b1;
            code         <= 10'd0;
            cycles       <= 5'd0;
        end else if (pd) begin
            previous_mid <= 1'b1;
        end else if (search_end) begin
            previous_mid <= 1'b0;
            code         <= done_code;
            cycles       <= decisions;
        end
    end

    // switches open and close on the falling edge, half a cycle after the request
    always_ff @(negedge root_clk or negedge rst_n) begin
        if (!rst_n) sample <= 1'b0;
        else        sample <= sample_request & ~pd;
    end
endmodule
