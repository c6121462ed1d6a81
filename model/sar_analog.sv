`timescale 1ns / 1ps

module sar_analog (
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       SAMPLE,
    input  logic       RST_TOP,
    input  logic       DRV_EN,
    input  logic       CMP_FAST,
    input  logic [8:0] P_A,
    input  logic [8:0] P_B,
    input  logic [8:0] N_A,
    input  logic [8:0] N_B,
    output logic       CMP_P,
    output logic       CMP_N
);

    localparam int HALF_P = 0;
    localparam int HALF_N = 1;
    localparam int BANK_A = 0;
    localparam int BANK_B = 1;
    localparam int TABLE_STATIC = 0;
    localparam int TABLE_LAG = 1;
    localparam int TABLE_LEAK = 2;
    localparam int TABLE_SIZE = 64;
    localparam int RECORD_SIZE = 16;
    // 1 % over the square root of the unit's 1.44 um2
    localparam real UNIT_SIGMA = 0.01 / 1.2;
    // pA times ns in fC
    localparam real LEAK_SCALE = 1.0e-6;

    // parameter file
    string parameter_names[$];
    real   parameter_values[$];

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_number(input string text);
        int position;
        int digits;
        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            digits = 0;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return position == text.len();
    endfunction

    task automatic read_parameters(input string path);
        int    file;
        int    line_number;
        int    fields;
        string line, name, text, extra;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sar_analog: cannot read parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            name = "";
            text = "";
            extra = "";
            // fields counted by what was read, because Verilator's $sscanf returns -1 at the line's end
            void'($sscanf(line, "%s %s %s", name, text, extra));
            fields = (name != "") + (text != "") + (extra != "");
            if (fields == 0 || name[0] == "#") continue;
            if (fields != 2 || !is_number(text))
                $fatal(1, "sar_analog: %s:%0d is not 'name value': %s", path, line_number, line);
            foreach (parameter_names[i])
                if (parameter_names[i] == name)
                    $fatal(1, "sar_analog: %s:%0d gives %s a second time", path, line_number, name);
            parameter_names.push_back(name);
            parameter_values.push_back(text.atoreal());
        end
        $fclose(file);
    endtask

    function automatic real value_of(input string name);
        foreach (parameter_names[i])
            if (parameter_names[i] == name) return parameter_values[i];
        $fatal(1, "sar_analog: the parameter file gives no %s", name);
        return 0.0;
    endfunction

    function automatic int count_of(input string name);
        real value;
        value = value_of(name);
        if (value < 1.0 || value > TABLE_SIZE || value != $floor(value))
            $fatal(1, "sar_analog: %s = %g is not a count from 1 to %0d", name, value, TABLE_SIZE);
        return int'(value);
    endfunction

    // converter figures
    real vref, vcm, unit_ff;
    real weight[2][2][9];
    real capacitance[2][2][9];
    real driven_table[2][2][512];
    real top_other[2];
    real total[2];
    real offset_v, offset_cm_v, offset_slope, cmp_noise_v, sampled_noise_v, reset_offset_v;

    real table_x[3][TABLE_SIZE];
    real table_y[3][TABLE_SIZE];
    int  table_count[3];

    int  seed;
    bit  leak_on;
    int  noise_on;
    int  mismatch_on;
    bit  ready;
    int  capacitor_stream, comparator_stream, sampled_stream;

    localparam int STREAM_CAPACITOR = 0;
    localparam int STREAM_COMPARATOR = 1;
    localparam int STREAM_SAMPLED = 2;

    // separate streams, so switching the noise off leaves the capacitor draws alone
    // Each draw goes through a local seed that is written back. Verilator 5.046 left the sampled
    // stream unchanged when $dist_normal updated the module variable from an event-triggered block.
    function automatic real normal(input int stream);
        int  state;
        real value;
        state = stream == STREAM_CAPACITOR ? capacitor_stream
              : stream == STREAM_COMPARATOR ? comparator_stream : sampled_stream;
        value = $dist_normal(state, 0, 1000000) / 1.0e6;
        if (stream == STREAM_CAPACITOR) capacitor_stream = state;
        else if (stream == STREAM_COMPARATOR) comparator_stream = state;
        else sampled_stream = state;
        return value;
    endfunction

    function automatic string group_name(input int half, input int bank, input int group);
        return $sformatf("weight_%s_%s%0d", half == HALF_P ? "p" : "n", bank == BANK_A ? "a" : "b", group);
    endfunction

    function automatic int group_units(input int group);
        return group == 0 ? 1 : 1 << (group - 1);
    endfunction

    task automatic read_table(input int table_index, input string count_name, input string level_name,
                              input string value_name);
        table_count[table_index] = count_of(count_name);
        for (int i = 0; i < table_count[table_index]; i++) begin
            table_x[table_index][i] = value_of($sformatf("%s_%0d", level_name, i));
            table_y[table_index][i] = value_of($sformatf("%s_%0d", value_name, i));
            if (i > 0 && table_x[table_index][i] <= table_x[table_index][i - 1])
                $fatal(1, "sar_analog: %s_%0d does not rise", level_name, i);
        end
    endtask

    // linear in the table, held at its ends
    function automatic real interpolate(input int table_index, input real x);
        int  last;
        real x0, x1, y0, y1;
        last = table_count[table_index] - 1;
        if (x <= table_x[table_index][0]) return table_y[table_index][0];
        for (int i = 1; i <= last; i++)
            if (x <= table_x[table_index][i]) begin
                x0 = table_x[table_index][i - 1];
                x1 = table_x[table_index][i];
                y0 = table_y[table_index][i - 1];
                y1 = table_y[table_index][i];
                return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
            end
        return table_y[table_index][last];
    endfunction

    initial begin
        string path;
        real   factor_sum;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "sar_analog: no +params=FILE");
        if (!$value$plusargs("seed=%d", seed)) seed = 0;
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
        if (!$value$plusargs("mismatch=%d", mismatch_on)) mismatch_on = 1;
        if (seed < 0) $fatal(1, "sar_analog: +seed=%0d is negative", seed);
        if (seed == 0) mismatch_on = 0;
        read_parameters(path);

        vref = value_of("vref");
        vcm = value_of("vcm");
        unit_ff = value_of("unit_ff");
        top_other[HALF_P] = value_of("top_other_p_ff");
        top_other[HALF_N] = value_of("top_other_n_ff");
        // the file holds the comparator figures of one mode, so CMP_FAST selects nothing here
        cmp_noise_v = value_of("cmp_noise_mv") / 1000.0;
        offset_cm_v = value_of("cmp_offset_cm_v");
        offset_slope = value_of("cmp_offset_slope");
        sampled_noise_v = value_of("sampled_noise_mv") / 1000.0;
        reset_offset_v = value_of("reset_offset_mv") / 1000.0;
        if (mismatch_on) offset_v = value_of($sformatf("cmp_offset_seed_%0d", seed)) / 1000.0;
        else offset_v = value_of("cmp_offset_mv") / 1000.0;
        read_table(TABLE_STATIC, "track_level_count", "track_level", "track_static_mv");
        read_table(TABLE_LAG, "track_level_count", "track_level", "track_lag_ns");
        read_table(TABLE_LEAK, "leak_level_count", "leak_level", "leak_pa");

        if (noise_on != 0 && noise_on != 1) $fatal(1, "sar_analog: +noise=%0d is not 0 or 1", noise_on);
        if (mismatch_on != 0 && mismatch_on != 1)
            $fatal(1, "sar_analog: +mismatch=%0d is not 0 or 1", mismatch_on);

        capacitor_stream = 104729 * seed + 1;
        comparator_stream = 104729 * seed + 2;
        sampled_stream = 104729 * seed + 3;

        // unit mismatch, p then n, bank a then b, largest group first
        for (int half = 0; half < 2; half++) begin
            total[half] = top_other[half];
            for (int bank = 0; bank < 2; bank++)
                for (int group = 8; group >= 0; group--) begin
                    weight[half][bank][group] = value_of(group_name(half, bank, group));
                    factor_sum = 0.0;
                    for (int unit = 0; unit < group_units(group); unit++)
                        factor_sum += 1.0 + (mismatch_on ? UNIT_SIGMA * normal(STREAM_CAPACITOR) : 0.0);
                    capacitance[half][bank][group] = weight[half][bank][group] * unit_ff
                                                     * factor_sum / group_units(group);
                    total[half] += capacitance[half][bank][group];
                end
        end

        // charge that each bank pattern drives onto its top plate
        for (int half = 0; half < 2; half++)
            for (int bank = 0; bank < 2; bank++)
                for (int pattern = 0; pattern < 512; pattern++) begin
                    driven_table[half][bank][pattern] = 0.0;
                    for (int group = 0; group < 9; group++)
                        if (pattern[group])
                            driven_table[half][bank][pattern] += vref * capacitance[half][bank][group];
                end

        leak_on = 0;
        for (int i = 0; i < table_count[TABLE_LEAK]; i++)
            if (table_y[TABLE_LEAK][i] != 0.0) leak_on = 1;
        ready = 1;
    end

    // input history for the slope at the sampling instant
    real level_last[2], level_before[2];
    real change_time[2], change_time_before[2];

    initial begin
        level_last = '{0.0, 0.0};
        level_before = '{0.0, 0.0};
        change_time = '{0.0, 0.0};
        change_time_before = '{0.0, 0.0};
    end

    always @(VINP) begin
        level_before[HALF_P] = level_last[HALF_P];
        change_time_before[HALF_P] = change_time[HALF_P];
        level_last[HALF_P] = VINP;
        change_time[HALF_P] = $realtime;
    end

    always @(VINN) begin
        level_before[HALF_N] = level_last[HALF_N];
        change_time_before[HALF_N] = change_time[HALF_N];
        level_last[HALF_N] = VINN;
        change_time[HALF_N] = $realtime;
    end

    // backward difference over the last change, zero once the input has settled
    // The input may change in the same time step as the sampling instant, before or after the
    // history below has taken it, so both orders give the same slope. The caller passes the time:
    // inside a function Verilator 5.046 rounds $realtime to whole nanoseconds.
    function automatic real input_slope(input int half, input real now);
        real level;
        level = half == HALF_P ? VINP : VINN;
        if (level != level_last[half] && now > change_time[half])
            return (level - level_last[half]) / (now - change_time[half]);
        if (change_time[half] != now || change_time[half] <= change_time_before[half]) return 0.0;
        return (level_last[half] - level_before[half]) / (change_time[half] - change_time_before[half]);
    endfunction

    // top plates
    bit  floating;
    real sampled_charge[2];
    real leak_charge[2];
    real sampled_level[2];
    real sampled_difference_v;
    real last_edge_time;
    int  comparison_index;
    int  sampling_count;
    real difference_mv[RECORD_SIZE + 1];
    real noise_v[RECORD_SIZE + 1];
    real leak_p_record[RECORD_SIZE + 1];
    real leak_n_record[RECORD_SIZE + 1];

    initial floating = 0;

    function automatic real plate_voltage(input int half, input logic [8:0] bank_a, input logic [8:0] bank_b,
                                          input real leak);
        return (sampled_charge[half] + leak + driven_table[half][BANK_A][bank_a]
                + driven_table[half][BANK_B][bank_b]) / total[half];
    endfunction

    function automatic real comparator_threshold(input real top_p, input real top_n);
        return offset_v + offset_slope * ((top_p + top_n) / 2.0 - offset_cm_v) / 1000.0;
    endfunction

    // V_p - V_n less the offset, for a driven pattern and the given leak charges
    function automatic real comparator_input(input logic [8:0] p_a, input logic [8:0] p_b,
                                             input logic [8:0] n_a, input logic [8:0] n_b,
                                             input real leak_p, input real leak_n);
        real top_p, top_n;
        top_p = plate_voltage(HALF_P, p_a, p_b, leak_p);
        top_n = plate_voltage(HALF_N, n_a, n_b, leak_n);
        return top_p - top_n - comparator_threshold(top_p, top_n);
    endfunction

    function automatic real present_voltage(input int half);
        real level;
        if (RST_TOP || !floating) return vcm;
        if (DRV_EN)
            return half == HALF_P ? plate_voltage(HALF_P, P_A, P_B, leak_charge[HALF_P])
                                  : plate_voltage(HALF_N, N_A, N_B, leak_charge[HALF_N]);
        level = SAMPLE ? (half == HALF_P ? VINP : VINN) : sampled_level[half];
        return (sampled_charge[half] + leak_charge[half] + level * (total[half] - top_other[half]))
               / total[half];
    endfunction

    // sampling instant
    // a fall of RST_TOP counts only after a rise, since Icarus also sees its first level in reset as a fall
    bit reset_risen;
    initial reset_risen = 0;

    always @(negedge RST_TOP) if (ready && reset_risen) begin
        real noise;
        noise = noise_on && sampled_noise_v != 0.0 ? sampled_noise_v * normal(STREAM_SAMPLED) : 0.0;
        sampled_difference_v = VINP - VINN;
        for (int half = 0; half < 2; half++) begin
            real level;
            level = half == HALF_P ? VINP : VINN;
            level += interpolate(TABLE_STATIC, level) / 1000.0
                     - interpolate(TABLE_LAG, level) * input_slope(half, $realtime);
            level += (half == HALF_P ? 0.5 : -0.5) * (noise + reset_offset_v);
            sampled_level[half] = level;
            sampled_charge[half] = top_other[half] * vcm;
            for (int bank = 0; bank < 2; bank++)
                for (int group = 0; group < 9; group++) begin
                    real bottom;
                    bottom = level;
                    // a reset in mid-conversion opens the top plates with the drivers on
                    if (!SAMPLE) bottom = half == HALF_P ? vref * (bank == BANK_A ? P_A[group] : P_B[group])
                                                         : vref * (bank == BANK_A ? N_A[group] : N_B[group]);
                    sampled_charge[half] += capacitance[half][bank][group] * (vcm - bottom);
                end
            leak_charge[half] = 0.0;
        end
        last_edge_time = $realtime;
        comparison_index = 0;
        sampling_count++;
        floating = 1;
    end

    always @(posedge RST_TOP) begin
        floating = 0;
        reset_risen = 1;
    end

    // comparator, one decision a falling edge, held by the latch through the high phase
    initial begin
        CMP_P = 1'b0;
        CMP_N = 1'b1;
        comparison_index = 0;
        sampling_count = 0;
    end

    always @(CLK) if (ready) begin
        real top_p, top_n, argument, noise;

        if (leak_on && floating && !RST_TOP) begin
            top_p = present_voltage(HALF_P);
            top_n = present_voltage(HALF_N);
            leak_charge[HALF_P] += interpolate(TABLE_LEAK, top_p) * ($realtime - last_edge_time) * LEAK_SCALE;
            leak_charge[HALF_N] += interpolate(TABLE_LEAK, top_n) * ($realtime - last_edge_time) * LEAK_SCALE;
        end
        last_edge_time = $realtime;

        if (CLK === 1'b0) begin
            top_p = present_voltage(HALF_P);
            top_n = present_voltage(HALF_N);
            argument = top_p - top_n - comparator_threshold(top_p, top_n);
            // draws only while the plates float, since Verilator sees a clock event at time 0 that Icarus does not
            noise = noise_on && floating && cmp_noise_v != 0.0 ? cmp_noise_v * normal(STREAM_COMPARATOR) : 0.0;
            {CMP_P, CMP_N} = argument + noise > 0.0 ? 2'b10 : 2'b01;

            comparison_index++;
            if (comparison_index <= RECORD_SIZE) begin
                difference_mv[comparison_index] = (top_p - top_n) * 1000.0;
                noise_v[comparison_index] = noise;
                leak_p_record[comparison_index] = leak_charge[HALF_P];
                leak_n_record[comparison_index] = leak_charge[HALF_N];
            end
        end
    end

endmodule
