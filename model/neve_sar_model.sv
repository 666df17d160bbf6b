// NEVE-SAR real-number model: sampling, split DAC, comparator and supply charge around sar_logic
//
// Each top plate follows its pin while `sample` is high and floats with a fixed charge once it
// falls, so its voltage follows from charge conservation over the 18 bottom-plate groups of its
// array. The comparator compares the two top plates on the falling clock edge with an offset and
// seeded noise, and the unchanged conversion logic does the rest. At every bottom-plate move,
// switch edge and pin move, the charge that each group's driver draws from VREF is added up; the
// static currents and the AVDD charge per decision and per sample complete the supply charge.
module neve_sar_model (
    input  real         vinp,
    input  real         vinn,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        pd,
    input  logic        msb_first,
    output logic [9:0]  code,
    output logic        valid,
    output logic [4:0]  cycles,
    output logic [19:0] dac,
    output logic        sample,
    output logic        comp_en,
    output logic        vcm_fast,
    output real         vref_charge,    // cumulative [C], updated at events and rising clock edges
    output real         avdd_charge     // cumulative [C]
);
    timeunit 1ns;
    timeprecision 1ps;

    localparam int Groups = 18;
    localparam int SideP = 0;           // top_p, "down" array, bottom plate at VREF when its line is 0
    localparam int SideN = 1;           // top_n, "up" array, bottom plate at VREF when its line is 1
    localparam real Boltzmann = 1.380649e-23;

    logic decision = 1'b0;

    sar_logic logic_core (
        .clk(clk), .rst_n(rst_n), .start(start), .pd(pd), .msb_first(msb_first),
        .decision(decision), .dac(dac), .sample(sample), .comp_en(comp_en), .vcm_fast(vcm_fast),
        .code(code), .valid(valid), .cycles(cycles)
    );

    // parameters, SI units
    real vref, avdd;
    real c[2][Groups], cb[2][Groups], q_rise[2][Groups], q_fall[2][Groups];
    real cbb[2][Groups][Groups];        // bottom-to-bottom coupling, symmetric, zero diagonal
    real cpar[2], pedestal[2];
    real offset, noise, temperature;
    real i_vref_static, i_avdd_static, q_avdd_decision, q_avdd_sample;
    bit  loaded = 1'b0;

    // plate state
    real top[2];                        // top-plate voltages, top[SideP] = top_p
    real held_charge[2];                // Q of a floating top plate
    real bottom[2][Groups];             // bottom-plate levels B_k after the last event
    bit  tracking = 1'b0;
    bit  settled = 1'b0;                // DAC lines and sample known once

    // supply charge
    real vref_switching = 0.0, avdd_events = 0.0;
    real vref_static = 0.0, avdd_static = 0.0;
    realtime last_static = 0.0;
    bit  static_on = 1'b0;
    int  rises = 0, falls = 0, decisions = 0, samples = 0;

    // ---------------------------------------------------------------- parameter file

    string known[$];
    real   known_value[$];
    bit    known_seen[$];

    function automatic string side_name(input int side);
        return side == SideP ? "p" : "n";
    endfunction

    function automatic void add_name(input string name);
        known.push_back(name);
        known_value.push_back(0.0);
        known_seen.push_back(1'b0);
    endfunction

    function automatic int name_index(input string name);
        foreach (known[index])
            if (known[index] == name) return index;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return known_value[name_index(name)];
    endfunction

    function automatic string without_comment(input string line);
        for (int position = 0; position < line.len(); position++)
            if (line[position] == "#") return line.substr(0, position - 1);
        return line;
    endfunction

    task automatic load_parameters();
        string path, line, name, rest;
        int    file, number, count, index;
        real   value;

        add_name("vref");
        add_name("avdd");
        foreach (c[side]) begin
            for (int group = 0; group < Groups; group++) begin
                add_name($sformatf("c_%s_%0d", side_name(side), group));
                add_name($sformatf("cb_%s_%0d", side_name(side), group));
                add_name($sformatf("q_rise_%s_%0d", side_name(side), group));
                add_name($sformatf("q_fall_%s_%0d", side_name(side), group));
                for (int other = group + 1; other < Groups; other++)
                    add_name($sformatf("cbb_%s_%0d_%0d", side_name(side), group, other));
            end
            add_name({"cpar_", side_name(side)});
            add_name({"pedestal_", side_name(side)});
        end
        add_name("offset");
        add_name("noise");
        add_name("temperature");
        add_name("i_vref_static");
        add_name("i_avdd_static");
        add_name("q_avdd_decision");
        add_name("q_avdd_sample");

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "neve_sar_model: no parameter file, give +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "neve_sar_model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            count = $sscanf(without_comment(line), "%s %f %s", name, value, rest);
            if (count <= 0) continue;
            if (count != 2)
                $fatal(1, "neve_sar_model: %s:%0d: expected 'name value', got '%s'", path, number, line);
            index = name_index(name);
            if (index < 0)
                $fatal(1, "neve_sar_model: %s:%0d: unknown parameter '%s'", path, number, name);
            if (known_seen[index])
                $fatal(1, "neve_sar_model: %s:%0d: parameter '%s' given twice", path, number, name);
            known_value[index] = value;
            known_seen[index] = 1'b1;
        end
        $fclose(file);
        foreach (known[index])
            if (!known_seen[index])
                $fatal(1, "neve_sar_model: %s: parameter '%s' missing", path, known[index]);

        vref = value_of("vref");
        avdd = value_of("avdd");
        foreach (c[side]) begin
            for (int group = 0; group < Groups; group++) begin
                c[side][group]      = value_of($sformatf("c_%s_%0d", side_name(side), group));
                cb[side][group]     = value_of($sformatf("cb_%s_%0d", side_name(side), group));
                q_rise[side][group] = value_of($sformatf("q_rise_%s_%0d", side_name(side), group));
                q_fall[side][group] = value_of($sformatf("q_fall_%s_%0d", side_name(side), group));
                cbb[side][group][group] = 0.0;
                for (int other = group + 1; other < Groups; other++) begin
                    cbb[side][group][other] = value_of($sformatf("cbb_%s_%0d_%0d", side_name(side), group, other));
                    cbb[side][other][group] = cbb[side][group][other];
                    if (cbb[side][group][other] < 0.0)
                        $fatal(1, "neve_sar_model: %s: cbb_%s_%0d_%0d is negative", path, side_name(side),
                               group, other);
                end
                if (c[side][group] <= 0.0 || cb[side][group] < 0.0)
                    $fatal(1, "neve_sar_model: %s: group %0d of side %s needs c > 0 and cb >= 0",
                           path, group, side_name(side));
            end
            cpar[side]     = value_of({"cpar_", side_name(side)});
            pedestal[side] = value_of({"pedestal_", side_name(side)});
            if (cpar[side] < 0.0)
                $fatal(1, "neve_sar_model: %s: cpar_%s is negative", path, side_name(side));
        end
        offset          = value_of("offset");
        noise           = value_of("noise");
        temperature     = value_of("temperature");
        i_vref_static   = value_of("i_vref_static");
        i_avdd_static   = value_of("i_avdd_static");
        q_avdd_decision = value_of("q_avdd_decision");
        q_avdd_sample   = value_of("q_avdd_sample");
        if (vref <= 0.0 || avdd <= 0.0 || noise < 0.0 || temperature < 0.0)
            $fatal(1, "neve_sar_model: %s: vref and avdd must be positive, noise and temperature not negative",
                   path);
        build_tables();
        loaded = 1'b1;
    endtask

    initial load_parameters();

    // ---------------------------------------------------------------- seeded noise

    // xorshift32, the same sequence on every simulator
    int unsigned noise_state = 32'd1;

    initial begin
        if (!$value$plusargs("seed=%d", noise_state) || noise_state == 0)
            noise_state = 32'd1;
    end

    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 17;
        noise_state ^= noise_state << 5;
        return (real'(noise_state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    // ---------------------------------------------------------------- split DAC

    // DAC line of each group: groups 0..15 take lines 0..15 on both sides; b1 takes state_a[1]
    // (line 16) on the up array and state_b[1] (line 17) on the down array; bx is LSB (line 18)
    // on the up array and DIR (line 19) on the down array
    int  dac_line[2][Groups];
    int  group_of_line[2][20];          // -1 where the line drives no group of that side
    real total_capacitance[2];          // sum of C_k plus cpar
    real cbb_total[2][Groups];          // sum over j of cbb_kj

    task automatic build_tables();
        foreach (top[side]) begin
            for (int line = 0; line < 20; line++) group_of_line[side][line] = -1;
            total_capacitance[side] = cpar[side];
            for (int group = 0; group < Groups; group++) begin
                if (group < 16)       dac_line[side][group] = group;
                else if (group == 16) dac_line[side][group] = side == SideN ? 16 : 17;
                else                  dac_line[side][group] = side == SideN ? 18 : 19;
                group_of_line[side][dac_line[side][group]] = group;
                cbb_total[side][group] = 0.0;
                for (int other = 0; other < Groups; other++) cbb_total[side][group] += cbb[side][group][other];
                total_capacitance[side] += c[side][group];
            end
        end
    endtask

    // static currents, flowing while PD is low
    task integrate_static();
        real seconds;
        seconds = ($realtime - last_static) * 1e-9;
        if (static_on) begin
            vref_static += i_vref_static * seconds;
            avdd_static += i_avdd_static * seconds;
        end
        last_static = $realtime;
        static_on   = (pd !== 1'b1);
        vref_charge = vref_static + vref_switching;
        avdd_charge = avdd_static + avdd_events;
    endtask

    // One switching event: a bottom-plate move, a switch edge or a pin move in track. The driver
    // of group k draws from VREF only while its bottom plate is at VREF after the event:
    //   dQ_k = C_k*(dB_k - dT) + cb_k*dB_k + sum over j of cbb_kj*(dB_k - dB_j)
    // Summed over one side, with C_V the coupling of the groups at VREF after the event, that is
    //   dQ = sum over rising k of (C_k + cb_k + sum_j cbb_kj)*VREF - C_V*dT
    //        - sum over moved j of dB_j * (sum over k at VREF, k != j, of cbb_kj)
    // so only the groups that moved are visited. Icarus takes a few microseconds a loop pass,
    // and a pass over all 36 groups at every event would triple the run time. The storage is
    // static for the same reason, and only this process calls the task.
    logic [19:0] lines;                 // DAC lines at the last event
    logic [19:0] moved;
    bit          moved_here;
    real coupled[2];                    // sum of C_k*B_k
    real at_vref[2];                    // C_V
    real rising, level, new_level, new_top, sigma, pairs;
    int  group, moves;
    int  moved_group[Groups];
    real moved_by[Groups];
    bit  now_tracking, opening;

    task switch_event();
        if (!loaded) return;
        if ($isunknown(dac) || $isunknown(sample)) begin
            if (settled)
                $fatal(1, "neve_sar_model: DAC lines or sample unknown at %t", $realtime);
            return;
        end
        now_tracking = sample;
        opening      = tracking && !now_tracking;

        // a pin move in hold changes nothing
        if (settled && dac == lines && !tracking && !now_tracking) return;

        foreach (top[side]) begin
            level  = side == SideP ? vinp : vinn;
            rising = 0.0;

            // bottom plates: at VREF when the line is 1 (up array) or 0 (down array)
            if (!settled) begin
                coupled[side] = 0.0;
                at_vref[side] = 0.0;
                for (int group = 0; group < Groups; group++) begin
                    bottom[side][group] = (dac[dac_line[side][group]] == (side == SideN)) ? vref : 0.0;
                    coupled[side] += c[side][group] * bottom[side][group];
                    if (bottom[side][group] > 0.0) at_vref[side] += c[side][group];
                end
            end else begin
                moved = dac ^ lines;
                moves = 0;
                for (int line = 0; moved != 0; line++) begin
                    group = group_of_line[side][line];
                    moved_here = moved[0];
                    moved >>= 1;
                    if (moved_here && group >= 0) begin
                        new_level = (dac[line] == (side == SideN)) ? vref : 0.0;
                        if (new_level > bottom[side][group]) begin
                            rising += (c[side][group] + cb[side][group] + cbb_total[side][group])
                                      * (new_level - bottom[side][group]);
                            at_vref[side] += c[side][group];
                            vref_switching += q_rise[side][group];
                            rises++;
                        end else begin
                            at_vref[side] -= c[side][group];
                            vref_switching += q_fall[side][group];
                            falls++;
                        end
                        coupled[side] += c[side][group] * (new_level - bottom[side][group]);
                        moved_group[moves] = group;
                        moved_by[moves] = new_level - bottom[side][group];
                        moves++;
                        bottom[side][group] = new_level;
                    end
                end
                // bottom-to-bottom coupling seen from the plates at VREF
                for (int move = 0; move < moves; move++) begin
                    pairs = 0.0;
                    for (int other = 0; other < Groups; other++)
                        if (bottom[side][other] > 0.0) pairs += cbb[side][moved_group[move]][other];
                    rising -= moved_by[move] * pairs;
                end
            end

            // top plate: follows the pin in track; at the opening edge it keeps pin plus
            // pedestal plus kT/C noise as its charge; floating, charge conservation
            //   T = (Q + sum C_k*B_k) / (sum C_k + cpar)
            if (!settled) begin
                new_top = level;
                held_charge[side] = total_capacitance[side] * new_top - coupled[side];
            end else if (opening) begin
                sigma   = $sqrt(Boltzmann * temperature / total_capacitance[side]);
                new_top = level + pedestal[side] + sigma * gaussian();
                held_charge[side] = total_capacitance[side] * new_top - coupled[side];
            end else if (now_tracking) begin
                new_top = level;
            end else begin
                new_top = (held_charge[side] + coupled[side]) / total_capacitance[side];
            end

            // VREF charge of the groups at VREF
            if (settled) vref_switching += rising - at_vref[side] * (new_top - top[side]);
            top[side] = new_top;
        end

        if (opening) begin
            avdd_events += q_avdd_sample;
            samples++;
        end
        lines    = dac;
        tracking = now_tracking;
        settled  = 1'b1;
        integrate_static();
    endtask

    // Lines that change together are taken as one move, 1 ps after the first of them: the DAC
    // banks of the logic update in separate delta cycles of one edge, where the transistor
    // benches move them at once.
    always @(dac or sample or vinp or vinn) begin
        #0.001;
        switch_event();
    end

    always @(posedge clk or pd) if (loaded) integrate_static();

    // ---------------------------------------------------------------- comparator

    // fired on the falling edge, registered by the logic on the next rising edge
    always @(negedge clk) begin
        if (comp_en === 1'b1) begin
            decision <= (top[SideP] - top[SideN] + offset + noise * gaussian()) > 0.0;
            avdd_events += q_avdd_decision;
            decisions++;
            integrate_static();
        end
    end
endmodule
