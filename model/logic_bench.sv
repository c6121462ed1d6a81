`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 62.5;
    localparam real VICM = 0.6;
    localparam int CHECK_POSITION = 11;
    localparam int NEAR_POSITION = 12;
    localparam int FAR_POSITION = 13;
    localparam int EXTRA_POSITION = 14;
    localparam int SIGMAS = 6;
    localparam real CLEAR_OF_END = 5.0;
    localparam int RECORD_LENGTH = 17;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic swap_en;
    logic corr2 = 1'b0;
    real  vinp, vinn;
    logic [9:0] dout;
    logic dhalf, flag, eoc;

    sar_adc_model adc (
        .VINP(vinp), .VINN(vinn), .CLK(clk), .RST_N(rst_n), .FAST(1'b1), .SWAP_EN(swap_en), .CORR2(corr2),
        .DOUT(dout), .DHALF(dhalf), .FLAG(flag), .EOC(eoc));

    // cases
    real case_input[$];
    bit  case_swap[$];
    bit  case_corr2[$];
    int  case_reset[$];

    string label;
    int    seed;
    int    independent;
    int    two_lsb;
    int    stream;
    real   lsb;

    function automatic real uniform();
        return $dist_uniform(stream, 0, 1000000) / 1.0e6;
    endfunction

    task automatic add_case(input real input_lsb, input bit swap, input int reset_cycle, input bit two = 1'b0);
        case_input.push_back(input_lsb);
        case_swap.push_back(swap);
        case_reset.push_back(reset_cycle);
        case_corr2.push_back(two);
    endtask

    task automatic build_cases();
        int reset_cycles[7] = '{1, 2, 5, 8, 12, 14, 15};
        int beyond[4] = '{1, 2, 20, 100};

        // code centres across the span
        for (int code = 3; code < 1024; code += 8) add_case(code - 511.5 + 0.2 * (uniform() - 0.5), 1, -1);

        // carries across the major transitions, the MSB one finer, where the swap acts most
        for (int boundary = 128; boundary < 1024; boundary += 128)
            for (int step = -40; step <= 40; step++) add_case(boundary - 512 + 0.05 * step + 0.013, 1, -1);
        for (int step = -75; step <= 75; step++) add_case(0.02 * step + 0.007, 1, -1);

        // both ends, inside and beyond the span
        foreach (beyond[i]) begin
            add_case(512.0 + 0.3 * beyond[i], 1, -1);
            add_case(-512.0 - 0.3 * beyond[i], 1, -1);
        end
        for (int code = 0; code < 1024; code++)
            if (code < 2 || code > 1021) add_case(code - 511.5, 1, -1);

        // reset in mid-conversion, then the same input again
        foreach (reset_cycles[i]) begin
            add_case(1024.0 * uniform() - 512.0, 1, -1);
            add_case(1024.0 * uniform() - 512.0, 1, reset_cycles[i]);
            add_case(1024.0 * uniform() - 512.0, 1, -1);
        end

        // anywhere in the span
        for (int i = 0; i < 200; i++) add_case(1024.0 * uniform() - 512.0, 1, -1);

        // role swap off
        for (int i = 0; i < 30; i++) add_case(1024.0 * uniform() - 512.0, 0, -1);
        for (int step = -15; step <= 15; step++) add_case(0.1 * step + 0.013, 0, -1);
        add_case(600.0, 0, -1);
        add_case(-600.0, 0, -1);
        add_case(1024.0 * uniform() - 512.0, 1, -1);
    endtask

    // CORR2 runs: codes where A8 changes its bit in either role, both ends, resets up to cycle 17, and
    // both mode pins changed between conversions
    task automatic build_cases_two();
        int reset_cycles[8] = '{1, 2, 5, 8, 12, 14, 15, 16};
        int beyond[4] = '{1, 2, 20, 100};
        int ends[6] = '{0, 1, 2, 1021, 1022, 1023};

        for (int code = 5; code < 1024; code += 16) add_case(code - 511.5 + 0.6 * (uniform() - 0.5), 1, -1, 1);

        for (int step = -60; step <= 60; step++) add_case(0.05 * step + 0.013, 1, -1, 1);
        for (int boundary = 256; boundary < 1024; boundary += 512)
            for (int step = -30; step <= 30; step++) add_case(boundary - 512 + 0.1 * step + 0.013, 1, -1, 1);

        foreach (ends[i])
            for (int step = 0; step < 5; step++) add_case(ends[i] - 512 + 0.1 + 0.2 * step, 1, -1, 1);
        foreach (beyond[i]) begin
            add_case(512.0 + 0.3 * beyond[i], 1, -1, 1);
            add_case(-512.0 - 0.3 * beyond[i], 1, -1, 1);
        end

        foreach (reset_cycles[i]) begin
            add_case(1024.0 * uniform() - 512.0, 1, -1, 1);
            add_case(1024.0 * uniform() - 512.0, 1, reset_cycles[i], 1);
            add_case(1024.0 * uniform() - 512.0, 1, -1, 1);
        end

        for (int i = 0; i < 200; i++) add_case(1024.0 * uniform() - 512.0, 1, -1, 1);

        // every order of the four pin settings
        for (int i = 0; i < 48; i++) add_case(1024.0 * uniform() - 512.0, (i / 2) % 2 == 0, -1, i % 2 == 0);
        for (int i = 0; i < 48; i++) add_case(1024.0 * uniform() - 512.0, (i / 3) % 2 == 0, -1, (i / 6) % 2 == 1);
        add_case(1024.0 * uniform() - 512.0, 1, -1, 1);
    endtask

    task automatic apply_input(input real input_lsb);
        vinp = VICM + input_lsb * lsb / 2.0;
        vinn = VICM - input_lsb * lsb / 2.0;
    endtask

    // bank patterns {P_A, P_B, N_A, N_B} from the bank roles: the MSB bank switches as one, the other
    // bank holds D8 to D1 in groups 8 to 1 and the D0 unit in group 0, undecided bits at VREF on both
    // halves and an undecided MSB at VSS on both
    function automatic logic [35:0] state(input logic [9:0] code, input int lowest_decided, input bit swapped,
                                          input bit unit_driven);
        logic [8:0] msb_p, msb_n, lsb_p, lsb_n;
        msb_p = lowest_decided <= 9 ? {9{code[9]}} : 9'h000;
        msb_n = lowest_decided <= 9 ? {9{~code[9]}} : 9'h000;
        for (int group = 1; group <= 8; group++) begin
            lsb_p[group] = group >= lowest_decided ? code[group] : 1'b1;
            lsb_n[group] = group >= lowest_decided ? ~code[group] : 1'b1;
        end
        lsb_p[0] = unit_driven ? code[0] : 1'b1;
        lsb_n[0] = unit_driven ? ~code[0] : 1'b1;
        return swapped ? {lsb_p, msb_p, lsb_n, msb_n} : {msb_p, lsb_p, msb_n, lsb_n};
    endfunction

    // state in which bit_index is compared: every bit above it decided
    function automatic logic [35:0] search_state(input logic [9:0] code, input int bit_index,
                                                 input bit swapped);
        return state(code, bit_index + 1, swapped, 1'b0);
    endfunction

    // comparator input less offset, in the model's own arithmetic
    function automatic real argument(input logic [35:0] levels, input int position);
        return adc.analog.comparator_input(levels[35:27], levels[26:18], levels[17:9], levels[8:0],
                                           adc.analog.leak_p_record[position],
                                           adc.analog.leak_n_record[position]);
    endfunction

    function automatic bit above(input logic [35:0] levels, input int position, input bit noisy);
        return !(argument(levels, position) + (noisy ? adc.analog.noise_v[position] : 0.0) > 0.0);
    endfunction

    // lowest bit that differs from D0 decides the far edge of the code; none at either end
    function automatic int far_bit(input logic [9:0] code);
        for (int k = 1; k <= 9; k++)
            if (code[k] != code[0]) return k;
        return -1;
    endfunction

    // the search compares at the transition into code m when deciding m's lowest set bit
    function automatic logic [35:0] swapped_edge(input int transition);
        logic [9:0] bits;
        int lowest;
        bits = transition;
        lowest = 0;
        while (!bits[lowest]) lowest++;
        return search_state(bits, lowest, 1'b1);
    endfunction

    // comparator input at a swapped transition, without leakage, which rises with the transition
    function automatic real swapped_level(input int transition);
        logic [35:0] levels;
        levels = swapped_edge(transition);
        return adc.analog.comparator_input(levels[35:27], levels[26:18], levels[17:9], levels[8:0], 0.0, 0.0);
    endfunction

    // T'(low) to T'(high) rise in order, so three comparisons near C find what the swapped search finds
    function automatic bit swapped_in_order(input int low, input int high);
        if (low < 1) low = 1;
        if (high > 1023) high = 1023;
        for (int m = low; m < high; m++)
            if (swapped_level(m) >= swapped_level(m + 1)) return 0;
        return 1;
    endfunction

    real margin;

    function automatic void note_margin(input real value);
        if (value < 0.0) value = -value;
        if (value < margin) margin = value;
    endfunction

    function automatic logic [9:0] search(input bit swapped, input bit noisy);
        logic [9:0] code;
        code = '0;
        for (int k = 9; k >= 0; k--) begin
            logic [35:0] levels;
            levels = search_state(code, k, swapped);
            code[k] = above(levels, 10 - k, noisy);
            note_margin(argument(levels, 10 - k));
        end
        return code;
    endfunction

    // one-LSB result from the code, the check and the swapped lower and upper edges of its bin
    function automatic logic [11:0] result(input logic [9:0] code, input bit check_above,
                                           input bit lower_above, input bit upper_above, input bit swap,
                                           input int swapped_code);
        bit check_ok, disagree;
        int sum;
        check_ok = check_above != code[0];
        disagree = !lower_above && upper_above;
        sum = 2 * code;
        if (swap && check_ok && !disagree) sum = code + swapped_code;
        if (sum < 0) sum = 0;
        if (sum > 2046) sum = 2046;
        return {sum[10:0], !check_ok || disagree};
    endfunction

    // two-LSB result: only over-range and contradicting swapped comparisons leave S = 2C, with FLAG
    function automatic logic [11:0] result_two(input logic [9:0] code, input bit check_above, input bit contradict,
                                               input bit swap, input int swapped_code);
        bit over_range, raised;
        int sum;
        over_range = check_above == code[0] && (code == 0 || code == 1023);
        raised = contradict || over_range;
        sum = swap && !raised ? code + swapped_code : 2 * code;
        return {sum[10:0], raised};
    endfunction

    // cycles 15 to 17: the swapped lower and upper edges of the bin, then one edge further out, never
    // beyond either end of the range
    bit lower_above, upper_above, extra_made, extra_above;
    int extra_transition;

    function automatic void swapped_comparisons(input logic [9:0] code, input bit noisy, input bit two);
        logic [35:0] levels;
        bit near_above, far_above;
        int k;
        levels = search_state(code, 0, 1'b1);
        near_above = above(levels, NEAR_POSITION, noisy);
        note_margin(argument(levels, NEAR_POSITION));
        k = far_bit(code);
        far_above = !code[0];
        if (k >= 0) begin
            levels = search_state(code, k, 1'b1);
            far_above = above(levels, FAR_POSITION, noisy);
            note_margin(argument(levels, FAR_POSITION));
        end
        lower_above = code[0] ? near_above : far_above;
        upper_above = code[0] ? far_above : near_above;
        extra_made = 0;
        extra_above = 0;
        extra_transition = lower_above ? code + 2 : code - 1;
        if (two && lower_above == upper_above && extra_transition >= 1 && extra_transition <= 1023) begin
            extra_made = 1;
            levels = swapped_edge(extra_transition);
            extra_above = above(levels, EXTRA_POSITION, noisy);
            note_margin(argument(levels, EXTRA_POSITION));
        end
    endfunction

    function automatic int measured_swapped_code(input logic [9:0] code);
        if (lower_above && upper_above) return code + 1 + (extra_made && extra_above);
        if (!lower_above && !upper_above) return code - 1 - (extra_made && !extra_above);
        return code;
    endfunction

    // (a) the controller's sequence on the model's own noise draws
    logic [9:0] replica_code;

    function automatic logic [11:0] replica(input bit swap, input bit two);
        logic [9:0] code;
        bit check_above;
        code = search(1'b0, 1'b1);
        replica_code = code;
        check_above = above(state(code, 1, 1'b0, 1'b1), CHECK_POSITION, 1'b1);
        swapped_comparisons(code, 1'b1, two);
        if (two) return result_two(code, check_above, !lower_above && upper_above, swap, measured_swapped_code(code));
        return result(code, check_above, lower_above, upper_above, swap, measured_swapped_code(code));
    endfunction

    // (b) full noise-free conversions in both roles; with CORR2 the swapped code is taken within C +- 2,
    // and only where the swapped transitions from C - 1 to C + 2 and on to that code lie in order.
    // Without CORR2 it must lie within C +- 1, which the runs with large bank errors can exceed.
    bit in_order;
    bit beyond_reach;
    bit within_one;

    function automatic logic [11:0] both_roles(input bit swap, input bit two);
        logic [9:0] code, swapped_code;
        logic [35:0] levels;
        bit check_above;
        int normal, swapped, reached;
        code = search(1'b0, 1'b0);
        swapped_code = search(1'b1, 1'b0);
        levels = state(code, 1, 1'b0, 1'b1);
        check_above = above(levels, CHECK_POSITION, 1'b0);
        note_margin(argument(levels, CHECK_POSITION));
        swapped_comparisons(code, 1'b0, two);
        normal = code;
        swapped = swapped_code;
        within_one = two || (swapped <= normal + 1 && swapped >= normal - 1);
        if (!two) return result(code, check_above, lower_above, upper_above, swap, swapped_code);
        reached = swapped;
        if (reached > normal + 2) reached = normal + 2;
        if (reached < normal - 2) reached = normal - 2;
        beyond_reach = reached != swapped;
        in_order = swapped_in_order(swapped < normal - 1 ? swapped : normal - 1,
                                    swapped + 1 > normal + 2 ? swapped + 1 : normal + 2);
        return result_two(code, check_above, 1'b0, swap, reached);
    endfunction

    int failures = 0;
    int checked = 0;
    int converted = 0;
    int replica_failures = 0;
    int role_failures = 0;
    int corrected = 0;
    int checked_two = 0;
    int reach_two = 0;
    int saturated = 0;
    int out_of_order = 0;
    int contradicted = 0;
    int extra_compared = 0;
    int held_at_end = 0;
    int plate_failures = 0;
    int current = 0;

    // plates of each comparison, by the model's count from the sampling instant
    logic [35:0] plates_at[RECORD_LENGTH];

    always @(negedge clk) begin
        #1;
        if (adc.analog.comparison_index < RECORD_LENGTH)
            plates_at[adc.analog.comparison_index] = {adc.p_a, adc.p_b, adc.n_a, adc.n_b};
    end

    // cycles 15 to 17 of a CORR2 conversion, from the comparisons of the replica; the plates hold in
    // cycle 17 when it compares nothing
    function automatic bit plates_wrong(input logic [9:0] code);
        int k;
        bit wrong;
        k = far_bit(code);
        wrong = plates_at[NEAR_POSITION] !== search_state(code, 0, 1'b1);
        if (k >= 0) wrong |= plates_at[FAR_POSITION] !== search_state(code, k, 1'b1);
        if (extra_made) wrong |= plates_at[EXTRA_POSITION] !== swapped_edge(extra_transition);
        else wrong |= plates_at[EXTRA_POSITION] !== plates_at[FAR_POSITION];
        return wrong;
    endfunction

    task automatic check_result(input int index);
        logic [11:0] got, by_replica, by_roles;
        logic [9:0]  code;
        bit          two, compared, replica_wrong, roles_wrong, plates_differ, wrong, extra, held, contradict;
        real         sigma;
        got = {dout, dhalf, flag};
        two = case_corr2[index];
        converted++;
        by_replica = replica(case_swap[index], two);
        code = replica_code;
        replica_wrong = got !== by_replica;
        plates_differ = two && plates_wrong(code);
        extra = extra_made;
        held = !extra_made && lower_above == upper_above && (code == 1 || code == 1022);
        contradict = !lower_above && upper_above;
        compared = 0;
        roles_wrong = 0;
        in_order = 1;
        beyond_reach = 0;
        if (independent) begin
            margin = 1.0e9;
            by_roles = both_roles(case_swap[index], two);
            sigma = adc.analog.noise_on ? adc.analog.cmp_noise_v : 0.0;
            compared = margin > SIGMAS * sigma && in_order && within_one;
            out_of_order += !in_order;
        end
        if (compared) begin
            checked++;
            roles_wrong = got !== by_roles;
            if (!by_roles[0] && by_roles[1]) corrected++;
            checked_two += two;
        end
        replica_failures += replica_wrong;
        role_failures += roles_wrong;
        plate_failures += plates_differ;
        wrong = replica_wrong || roles_wrong || plates_differ;

        // what cycle 17 did in conversions that passed
        if (two && !wrong) begin
            extra_compared += extra;
            held_at_end += held;
            contradicted += contradict;
            if (case_swap[index] && !flag && (got[11:1] == 2 * code + 2 || got[11:1] + 2 == 2 * code)) begin
                reach_two++;
                saturated += compared && beyond_reach;
            end
        end

        // the check cannot flip beyond either end, whatever the offset and mismatch
        if ((case_input[index] > 512.0 + CLEAR_OF_END || case_input[index] < -512.0 - CLEAR_OF_END)
                && flag !== 1'b1) begin
            failures++;
            $display("failure %s case %0d input %.3f LSB: no FLAG beyond the span", label, index,
                     case_input[index]);
        end
        if (wrong) begin
            string line;
            failures++;
            line = $sformatf("failure %s case %0d input %.3f LSB swap %0d", label, index, case_input[index],
                             case_swap[index]);
            if (two) line = {line, " corr2 1"};
            line = {line, $sformatf(": got S %0d FLAG %0d", got[11:1], got[0])};
            line = {line, $sformatf(", replica S %0d FLAG %0d", by_replica[11:1], by_replica[0])};
            if (compared) line = {line, $sformatf(", both roles S %0d FLAG %0d", by_roles[11:1], by_roles[0])};
            if (plates_differ) line = {line, ", plates of cycles 15 to 17 differ from the swapped edges"};
            $display("%s", line);
        end
    endtask

    task automatic check_parked(input int index);
        if (adc.sample !== 1'b0 || adc.rst_top !== 1'b0 || adc.drv_en !== 1'b1
                || {adc.p_a, adc.p_b, adc.n_a, adc.n_b} !== {9'h000, 9'h1ff, 9'h000, 9'h1ff}
                || dout !== 10'd0 || dhalf !== 1'b0 || flag !== 1'b0 || eoc !== 1'b0) begin
            failures++;
            $display("failure %s case %0d: not parked in reset at cycle %0d", label, index,
                     case_reset[index]);
        end
    endtask

    task automatic wait_for_eoc();
        int cycles;
        cycles = 0;
        do begin
            @(posedge clk);
            if (++cycles > 40) $fatal(1, "logic_bench: no end of conversion for %0d cycles", cycles);
        end while (eoc !== 1'b1);
    endtask

    // SWAP_EN and CORR2 of the next conversion, set after this one has sampled and before the next park
    always @(negedge adc.rst_top)
        if (current + 1 < case_swap.size()) begin
            swap_en = case_swap[current + 1];
            corr2 = case_corr2[current + 1];
        end

    initial begin
        if (!$value$plusargs("label=%s", label)) label = "run";
        if (!$value$plusargs("seed=%d", seed)) seed = 0;
        if (!$value$plusargs("independent=%d", independent)) independent = 1;
        if (!$value$plusargs("corr2=%d", two_lsb)) two_lsb = 0;
        stream = 7919 * seed + 5;
        #1;
        lsb = adc.analog.vref / 512.0;
        if (two_lsb) build_cases_two();
        else build_cases();

        apply_input(case_input[0]);
        swap_en = case_swap[0];
        corr2 = case_corr2[0];
        fork
            forever #(PERIOD / 2.0) clk = ~clk;
        join_none
        #(3 * PERIOD) rst_n = 1'b1;

        for (current = 0; current < case_input.size(); current++) begin
            if (case_reset[current] >= 0) begin
                // the input was applied as the conversion entered cycle 1
                repeat (case_reset[current] - 1) @(posedge clk);
                #(PERIOD / 4.0) rst_n = 1'b0;
                #1 check_parked(current);
                #(2 * PERIOD) rst_n = 1'b1;
            end
            wait_for_eoc();
            check_result(current);
            if (current + 1 < case_input.size()) apply_input(case_input[current + 1]);
        end

        $display("%s cases = %0d", label, case_input.size());
        $display("%s converted = %0d", label, converted);
        $display("%s failures = %0d", label, failures);
        $display("%s checked = %0d", label, checked);
        $display("%s replica_failures = %0d", label, replica_failures);
        $display("%s role_failures = %0d", label, role_failures);
        $display("%s corrected = %0d", label, corrected);
        $display("%s checked_corr2 = %0d", label, checked_two);
        $display("%s reach_two = %0d", label, reach_two);
        $display("%s saturated = %0d", label, saturated);
        $display("%s out_of_order = %0d", label, out_of_order);
        $display("%s contradicted = %0d", label, contradicted);
        $display("%s extra_compared = %0d", label, extra_compared);
        $display("%s held_at_end = %0d", label, held_at_end);
        $display("%s plate_failures = %0d", label, plate_failures);
        $finish;
    end

endmodule
