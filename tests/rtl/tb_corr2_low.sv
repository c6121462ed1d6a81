`timescale 1ns / 1ps

// The controller with CORR2 low against the sixteen-cycle controller it replaced, on random
// comparator decisions, mode pins and resets; every output is compared after each clock edge.
module tb_corr2_low;

    localparam real PERIOD = 62.5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic fast = 1'b1;
    logic swap_en = 1'b1;
    logic corr2;
    logic cmp_p = 1'b0;
    logic cmp_n = 1'b1;

    logic [52:0] got, reference;
    logic sample, rst_top, drv_en, cmp_fast, dhalf, flag, eoc;
    logic [8:0] p_a, p_b, n_a, n_b;
    logic [9:0] dout;
    logic sample_r, rst_top_r, drv_en_r, cmp_fast_r, dhalf_r, flag_r, eoc_r;
    logic [8:0] p_a_r, p_b_r, n_a_r, n_b_r;
    logic [9:0] dout_r;

    sar_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .FAST(fast), .SWAP_EN(swap_en), .CORR2(corr2), .CMP_P(cmp_p), .CMP_N(cmp_n),
        .SAMPLE(sample), .RST_TOP(rst_top), .DRV_EN(drv_en), .CMP_FAST(cmp_fast),
        .P_A(p_a), .P_B(p_b), .N_A(n_a), .N_B(n_b),
        .DOUT(dout), .DHALF(dhalf), .FLAG(flag), .EOC(eoc));

    sar_ctrl_sixteen_cycle earlier (
        .CLK(clk), .RST_N(rst_n), .FAST(fast), .SWAP_EN(swap_en), .CMP_P(cmp_p), .CMP_N(cmp_n),
        .SAMPLE(sample_r), .RST_TOP(rst_top_r), .DRV_EN(drv_en_r), .CMP_FAST(cmp_fast_r),
        .P_A(p_a_r), .P_B(p_b_r), .N_A(n_a_r), .N_B(n_b_r),
        .DOUT(dout_r), .DHALF(dhalf_r), .FLAG(flag_r), .EOC(eoc_r));

    assign got = {sample, rst_top, drv_en, cmp_fast, p_a, p_b, n_a, n_b, dout, dhalf, flag, eoc};
    assign reference = {sample_r, rst_top_r, drv_en_r, cmp_fast_r, p_a_r, p_b_r, n_a_r, n_b_r, dout_r, dhalf_r,
                        flag_r, eoc_r};

    always #(PERIOD / 2) clk = ~clk;

    int stream = 20261224;
    int compared = 0;
    int mismatches = 0;
    int conversions = 0;
    int cycles;

    function automatic int draw(input int range);
        return $unsigned($random(stream)) % range;
    endfunction

    // the comparator answers in the low phase; now and then both outputs low, as while it resolves
    always @(negedge clk) begin
        #5;
        case (draw(8))
            0: {cmp_p, cmp_n} = 2'b00;
            1, 2, 3: {cmp_p, cmp_n} = 2'b10;
            default: {cmp_p, cmp_n} = 2'b01;
        endcase
    end

    always @(clk) begin
        #1;
        compared++;
        if (got !== reference) begin
            mismatches++;
            if (mismatches <= 10)
                $display("mismatch at %0t ns: got %h, sixteen-cycle controller %h", $time, got, reference);
        end
    end

    always @(posedge eoc) conversions++;

    initial begin
        if (!$value$plusargs("corr2=%d", corr2)) corr2 = 1'b0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 20000;
        #(3 * PERIOD) rst_n = 1'b1;
        repeat (cycles) begin
            @(posedge clk);
            #7;
            // mode pins change anywhere in the conversion, resets at any phase
            if (draw(40) == 0) fast = ~fast;
            if (draw(30) == 0) swap_en = ~swap_en;
            if (draw(400) == 0) begin
                #(draw(60));
                rst_n = 1'b0;
                #(PERIOD * (1 + draw(3)));
                rst_n = 1'b1;
            end
        end
        $display("compared = %0d", compared);
        $display("conversions = %0d", conversions);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
