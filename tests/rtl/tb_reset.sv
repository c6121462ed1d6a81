`timescale 1ns / 1ps

// Reset test: every output known, not sampling, drivers on at the start pattern while RST_N is low,
// from an unknown start and again when reset is asserted mid-conversion.
module tb_reset;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic fast = 1'bx;
    logic swap_en = 1'bx;
    logic corr2 = 1'bx;
    logic cmp_p = 1'bx;
    logic cmp_n = 1'bx;
    logic sample, rst_top, drv_en, cmp_fast, dhalf, flag, eoc;
    logic [8:0] p_a, p_b, n_a, n_b;
    logic [9:0] dout;

    sar_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .FAST(fast), .SWAP_EN(swap_en), .CORR2(corr2), .CMP_P(cmp_p), .CMP_N(cmp_n),
        .SAMPLE(sample), .RST_TOP(rst_top), .DRV_EN(drv_en), .CMP_FAST(cmp_fast),
        .P_A(p_a), .P_B(p_b), .N_A(n_a), .N_B(n_b),
        .DOUT(dout), .DHALF(dhalf), .FLAG(flag), .EOC(eoc));

    always #31.25 clk = ~clk;

    int unknown = 0;
    int wrong_park = 0;
    int checks = 0;

    task automatic check_parked(input string when);
        logic [52:0] outputs;
        outputs = {sample, rst_top, drv_en, cmp_fast, p_a, p_b, n_a, n_b, dout, dhalf, flag, eoc};
        checks++;
        for (int k = 0; k < 53; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown++;
        if (sample !== 1'b0 || rst_top !== 1'b0 || drv_en !== 1'b1 || p_a !== '0 || n_a !== '0 || p_b !== '1 || n_b !== '1
                || eoc !== 1'b0) begin
            wrong_park++;
            $display("not parked %s: sample %b rst_top %b drv_en %b eoc %b", when, sample, rst_top, drv_en, eoc);
        end
    endtask

    initial begin
        #20 rst_n = 1'b0;
        #1 check_parked("at assertion");
        repeat (3) @(negedge clk);
        check_parked("after three cycles");
        fast = 1'b1; swap_en = 1'b1; corr2 = 1'b0; cmp_p = 1'b0; cmp_n = 1'b1;
        @(negedge clk);
        check_parked("with inputs known");
        rst_n = 1'b1;
        repeat (21) @(negedge clk);
        rst_n = 1'b0;
        #1 check_parked("asserted mid-conversion");
        repeat (2) @(posedge clk);
        #1 check_parked("two edges into reset");
        $display("reset_checks = %0d", checks);
        $display("not_parked = %0d", wrong_park);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
