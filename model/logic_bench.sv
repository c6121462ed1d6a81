`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 62.5;
    localparam real VICM = 0.6;
    localparam int CHECK_POSITION = 11;
    localparam int NEAR_POSITION = 12;
    localparam int FAR_POSITION = 13;
    localparam int SIGMAS = 6;
    localparam real CLEAR_OF_END = 5.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic swap_en;
    real  vinp, vinn;
    logic [9:0] dout;
    logic dhalf, flag, eoc;

    sar_adc_model adc (
        .VINP(vinp), .VINN(vinn), .CLK(clk), .RST_N(rst_n), .FAST(1'b1), .SWAP_EN(swap_en), .CORR2(1'b0),
        .DOUT(dout), .DHALF(dhalf), .FLAG(flag), .EOC(eoc));

    // cases
    real case_input[$];
    bit  case_swap[$];
    int  case_reset[$];

    string label;
    int    seed;
    int    independent;
    int    stream;
    real   lsb;

    function automatic real uniform();
        return $dist_uniform(stream, 0, 1000000) / 1.0e6;
    endfunction

    task automatic add_case(input real input_lsb, input bit swap, input int reset_cycle);
        case_input.push_back(input_lsb);
        case_swap.push_back(swap);
        case_reset.push_back(reset_cycle);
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

    // result from the code, the check and the swapped lower and upper edges of its bin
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

    // (a) the controller's sequence on the model's own noise draws
    function automatic logic [11:0] replica(input bit swap);
        logic [9:0] code;
        bit check_above, near_above, far_above, lower_above, upper_above;
        int k, swapped_code;
        code = search(1'b0, 1'b1);
        check_above = above(state(code, 1, 1'b0, 1'b1), CHECK_POSITION, 1'b1);
        near_above = above(search_state(code, 0, 1'b1), NEAR_POSITION, 1'b1);
        k = far_bit(code);
        far_above = k >= 0 ? above(search_state(code, k, 1'b1), FAR_POSITION, 1'b1) : !code[0];
        lower_above = code[0] ? near_above : far_above;
        upper_above = code[0] ? far_above : near_above;
        swapped_code = code + (lower_above && upper_above) - (!lower_above && !upper_above);
        return result(code, check_above, lower_above, upper_above, swap, swapped_code);
    endfunction

    // (b) full noise-free conversions in both roles
    function automatic logic [11:0] both_roles(input bit swap);
        logic [9:0] code, swapped_code;
        logic [35:0] levels;
        bit check_above, near_above, far_above, lower_above, upper_above;
        int k;
        code = search(1'b0, 1'b0);
        swapped_code = search(1'b1, 1'b0);
        levels = state(code, 1, 1'b0, 1'b1);
        check_above = above(levels, CHECK_POSITION, 1'b0);
        note_margin(argument(levels, CHECK_POSITION));
        levels = search_state(code, 0, 1'b1);
        near_above = above(levels, NEAR_POSITION, 1'b0);
        note_margin(argument(levels, NEAR_POSITION));
        k = far_bit(code);
        far_above = !code[0];
        if (k >= 0) begin
            levels = search_state(code, k, 1'b1);
            far_above = above(levels, FAR_POSITION, 1'b0);
            note_margin(argument(levels, FAR_POSITION));
        end
        lower_above = code[0] ? near_above : far_above;
        upper_above = code[0] ? far_above : near_above;
        return result(code, check_above, lower_above, upper_above, swap, swapped_code);
    endfunction

    int failures = 0;
    int checked = 0;
    int converted = 0;
    int replica_failures = 0;
    int role_failures = 0;
    int corrected = 0;
    int current = 0;

    task automatic check_result(input int index);
        logic [11:0] got, by_replica, by_roles;
        bit          compared, replica_wrong, roles_wrong;
        real         sigma;
        got = {dout, dhalf, flag};
        converted++;
        by_replica = replica(case_swap[index]);
        replica_wrong = got !== by_replica;
        compared = 0;
        roles_wrong = 0;
        if (independent) begin
            margin = 1.0e9;
            by_roles = both_roles(case_swap[index]);
            sigma = adc.analog.noise_on ? adc.analog.cmp_noise_v : 0.0;
            compared = margin > SIGMAS * sigma;
        end
        if (compared) begin
            checked++;
            roles_wrong = got !== by_roles;
            if (!by_roles[0] && by_roles[1]) corrected++;
        end
        replica_failures += replica_wrong;
        role_failures += roles_wrong;
        // the check cannot flip beyond either end, whatever the offset and mismatch
        if ((case_input[index] > 512.0 + CLEAR_OF_END || case_input[index] < -512.0 - CLEAR_OF_END)
                && flag !== 1'b1) begin
            failures++;
            $display("failure %s case %0d input %.3f LSB: no FLAG beyond the span", label, index,
                     case_input[index]);
        end
        if (replica_wrong || roles_wrong) begin
            string line;
            failures++;
            line = $sformatf("failure %s case %0d input %.3f LSB swap %0d: got S %0d FLAG %0d",
                             label, index, case_input[index], case_swap[index], got[11:1], got[0]);
            line = {line, $sformatf(", replica S %0d FLAG %0d", by_replica[11:1], by_replica[0])};
            if (compared) line = {line, $sformatf(", both roles S %0d FLAG %0d", by_roles[11:1], by_roles[0])};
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

    // SWAP_EN of the next conversion, set after this one has sampled and before the next park
    always @(negedge adc.rst_top)
        if (current + 1 < case_swap.size()) swap_en = case_swap[current + 1];

    initial begin
        if (!$value$plusargs("label=%s", label)) label = "run";
        if (!$value$plusargs("seed=%d", seed)) seed = 0;
        if (!$value$plusargs("independent=%d", independent)) independent = 1;
        stream = 7919 * seed + 5;
        #1;
        lsb = adc.analog.vref / 512.0;
        build_cases();

        apply_input(case_input[0]);
        swap_en = case_swap[0];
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
        $finish;
    end

endmodule
