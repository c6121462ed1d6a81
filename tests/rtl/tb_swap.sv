`timescale 1ns / 1ps

// Role-swap logic test: the controller against an independent conversion in each bank role,
// on a charge model of both halves with a bank skew, in the one-LSB mode or with +corr2=1.
module tb_swap;

    localparam real PERIOD = 62.5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp_p = 1'b0;
    logic cmp_n = 1'b0;
    logic sample, rst_top, drv_en, cmp_fast, dhalf, flag, eoc;
    logic [8:0] p_a, p_b, n_a, n_b;
    logic [9:0] dout;
    logic swap_en = 1'b1;
    logic corr2 = 1'b0;

    sar_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .FAST(1'b1), .SWAP_EN(swap_en), .CORR2(corr2), .CMP_P(cmp_p), .CMP_N(cmp_n),
        .SAMPLE(sample), .RST_TOP(rst_top), .DRV_EN(drv_en), .CMP_FAST(cmp_fast),
        .P_A(p_a), .P_B(p_b), .N_A(n_a), .N_B(n_b),
        .DOUT(dout), .DHALF(dhalf), .FLAG(flag), .EOC(eoc));

    always #(PERIOD / 2) clk = ~clk;

    // group capacitances in units, index 0 the D0 unit
    real cap_pa[9], cap_pb[9], cap_na[9], cap_nb[9];
    real input_lsb;
    real sampled_lsb;

    function automatic int group_units(input int k);
        return k == 0 ? 1 : 1 << (k - 1);
    endfunction

    task automatic set_skew(input real pa, input real pb, input real na, input real nb);
        for (int k = 0; k < 9; k++) begin
            cap_pa[k] = group_units(k) * (1.0 + pa / 256.0);
            cap_pb[k] = group_units(k) * (1.0 + pb / 256.0);
            cap_na[k] = group_units(k) * (1.0 + na / 256.0);
            cap_nb[k] = group_units(k) * (1.0 + nb / 256.0);
        end
    endtask

    // threshold in LSB: the input above which the comparator reports 1
    function automatic real threshold(input logic [8:0] pa, input logic [8:0] pb,
                                      input logic [8:0] na, input logic [8:0] nb);
        real sum_p, sum_n, total_p, total_n;
        sum_p = 0.0; sum_n = 0.0; total_p = 0.0; total_n = 0.0;
        for (int k = 0; k < 9; k++) begin
            sum_p += cap_pa[k] * pa[k] + cap_pb[k] * pb[k];
            sum_n += cap_na[k] * na[k] + cap_nb[k] * nb[k];
            total_p += cap_pa[k] + cap_pb[k];
            total_n += cap_na[k] + cap_nb[k];
        end
        // plates follow vcm + (sum*lsb - vin)/total; equal totals to first order
        return 512.0 * (sum_p / total_p - sum_n / total_n);
    endfunction

    // independent conversion, written from the bank roles alone
    function automatic int convert(input real vin_lsb, input bit swapped);
        logic [9:0] code;
        logic [8:0] msb_p, msb_n, lsb_p, lsb_n;
        code = '0;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            msb_p = '0; msb_n = '0; lsb_p = '1; lsb_n = '1;
            if (bit_index < 9) begin
                msb_p = {9{code[9]}};
                msb_n = {9{~code[9]}};
            end
            for (int k = 8; k > bit_index; k--) begin
                lsb_p[k] = code[k];
                lsb_n[k] = ~code[k];
            end
            if (swapped) code[bit_index] = vin_lsb > threshold(lsb_p, msb_p, lsb_n, msb_n);
            else code[bit_index] = vin_lsb > threshold(msb_p, lsb_p, msb_n, lsb_n);
        end
        return int'(code);
    endfunction

    always @(negedge rst_top) sampled_lsb = input_lsb;

    always @(negedge clk) begin
        #5;
        cmp_n = sampled_lsb > threshold(p_a, p_b, n_a, n_b);
        cmp_p = ~cmp_n;
    end

    // break-before-make and park
    int overlap_errors = 0;
    always @(sample or drv_en) if (sample && drv_en) overlap_errors++;
    always @(negedge rst_top) if (rst_n && !sample) overlap_errors++;

    int checked = 0, flagged = 0, misses = 0, corrected = 0, reach_two = 0, saturated = 0;
    int miss_file;

    // the two-lsb mode measures C' within C - 2 to C + 2 and saturates there, without FLAG
    task automatic run_point(input real vin_lsb, input string label);
        int code_normal, code_swapped, code_reached, expected;
        bit wrong;
        input_lsb = vin_lsb;
        @(posedge eoc);
        code_normal = convert(vin_lsb, 1'b0);
        code_swapped = convert(vin_lsb, 1'b1);
        checked++;
        if (code_swapped != code_normal) corrected++;
        if (corr2) begin
            code_reached = code_swapped;
            if (code_reached > code_normal + 2) code_reached = code_normal + 2;
            if (code_reached < code_normal - 2) code_reached = code_normal - 2;
            if (code_reached != code_swapped) saturated++;
            if (code_reached - code_normal == 2 || code_normal - code_reached == 2) reach_two++;
            flagged += flag;
            wrong = flag || {dout, dhalf} != code_normal + code_reached;
        end else begin
            if (flag) begin
                flagged++;
                expected = 2 * code_normal;
            end else begin
                expected = code_normal + code_swapped;
                if (expected > 2046) expected = 2046;
            end
            wrong = {dout, dhalf} != expected || (code_swapped - code_normal) > 1
                    || (code_normal - code_swapped) > 1;
        end
        if (wrong) begin
            misses++;
            $fdisplay(miss_file, "%s input %0.3f normal %0d swapped %0d got %0d flag %0d",
                      label, vin_lsb, code_normal, code_swapped, {dout, dhalf}, flag);
        end
    endtask

    // bank A and bank B skew in units, p half then n half; the last one of the one-lsb set is 0.8 unit
    // a half, twice the range that one swapped lsb can correct, and the two-lsb set reaches 1.5 units
    // a half, where C' saturates
    real skews[6][4] = '{'{0.4, 0.0, -0.4, 0.0}, '{-0.4, 0.0, 0.4, 0.0}, '{0.0, 0.4, 0.0, -0.4},
                         '{0.2, -0.2, 0.2, -0.2}, '{0.4, 0.0, 0.4, 0.0}, '{0.4, -0.4, 0.4, -0.4}};
    real skews2[6][4] = '{'{0.4, -0.4, 0.4, -0.4}, '{1.0, 0.0, 1.0, 0.0}, '{-1.0, 0.0, -1.0, 0.0},
                          '{0.0, 1.0, 0.0, 1.0}, '{1.5, 0.0, 1.5, 0.0}, '{-0.75, 0.75, -0.75, 0.75}};
    real centres[7] = '{0.0, 128.0, -128.0, 256.0, -256.0, 384.0, -384.0};

    initial begin
        int two_lsb;
        if (!$value$plusargs("corr2=%d", two_lsb)) two_lsb = 0;
        corr2 = two_lsb != 0;
        miss_file = $fopen(corr2 ? "tb_swap_corr2_misses.txt" : "tb_swap_misses.txt", "w");
        set_skew(0.0, 0.0, 0.0, 0.0);
        input_lsb = 0.0;
        #(3 * PERIOD) rst_n = 1'b1;
        @(posedge eoc);
        for (int s = 0; s < 6; s++) begin
            if (corr2) set_skew(skews2[s][0], skews2[s][1], skews2[s][2], skews2[s][3]);
            else set_skew(skews[s][0], skews[s][1], skews[s][2], skews[s][3]);
            for (int c = 0; c < 7; c++)
                for (int step = -40; step <= 40; step++)
                    run_point(centres[c] + 0.05 * step + 0.013, $sformatf("skew%0d", s));
        end
        $display("checked = %0d", checked);
        $display("flagged = %0d", flagged);
        $display("corrected = %0d", corrected);
        $display("reach_two = %0d", reach_two);
        $display("saturated = %0d", saturated);
        $display("misses = %0d", misses);
        $display("overlap_errors = %0d", overlap_errors);
        $fclose(miss_file);
        $finish;
    end

endmodule
