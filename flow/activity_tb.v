`timescale 1ns / 1ps

// Conversions of pseudo-random inputs on an ideal comparator, for the switching activity of the
// logic, every other one with CORR2 high. The RTL and the routed netlist must print the same figures.
module activity_tb;

    localparam real PERIOD = 62.5;
    localparam integer CONVERSIONS = 300;
    // bank A's MSB group of the P half two units heavy, so that the two roles differ by up to two codes
    // and cycle 17 compares
    localparam integer SKEW = 2;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg cmp_p = 1'b1;
    reg cmp_n = 1'b0;
    reg corr2 = 1'b0;
    wire sample, rst_top, drv_en, cmp_fast, dhalf, flag, eoc;
    wire [8:0] p_a, p_b, n_a, n_b;
    wire [9:0] dout;

    sar_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .FAST(1'b1), .SWAP_EN(1'b1), .CORR2(corr2), .CMP_P(cmp_p), .CMP_N(cmp_n),
        .SAMPLE(sample), .RST_TOP(rst_top), .DRV_EN(drv_en), .CMP_FAST(cmp_fast),
        .P_A(p_a), .P_B(p_b), .N_A(n_a), .N_B(n_b),
        .DOUT(dout), .DHALF(dhalf), .FLAG(flag), .EOC(eoc));

    always #(PERIOD / 2) clk = ~clk;

    // threshold in LSB of the plate pattern; group k holds 2^(k-1) units, D0 one
    function integer weight(input [8:0] bank);
        integer k;
        begin
            weight = bank[0];
            for (k = 1; k < 9; k = k + 1) weight = weight + bank[k] * (1 << (k - 1));
        end
    endfunction

    function integer threshold_halves(input [8:0] pa, input [8:0] pb, input [8:0] na, input [8:0] nb);
        threshold_halves = (weight(pa) + SKEW * pa[8] + weight(pb)) - (weight(na) + weight(nb));
    endfunction

    // input in half LSB, so that it never lies on a threshold
    reg [31:0] lfsr = 32'h1f2e3d4c;
    integer input_halves = 1;
    integer sampled_halves = 1;

    always @(negedge rst_top) sampled_halves = input_halves;

    // the comparator decides 5 ns after the falling edge and holds its decision through its reset
    always @(negedge clk) begin
        #5;
        cmp_n = sampled_halves > 2 * threshold_halves(p_a, p_b, n_a, n_b);
        cmp_p = ~cmp_n;
    end

    integer conversions = 0;
    integer flagged = 0;
    integer long_conversions = 0;
    integer extra_compared = 0;
    integer cycles = 0;
    reg [31:0] signature = 32'd0;
    reg [35:0] plates_last = 36'd0;
    reg [35:0] plates_before = 36'd0;

    // results are read at the falling edge, away from the race of EOC and DOUT in a netlist
    // CORR2 set here applies to the conversion after the next, whose park cycle is still to come.
    always @(negedge clk) begin
        cycles = cycles + 1;
        if (eoc) begin
            conversions = conversions + 1;
            flagged = flagged + flag;
            signature = {signature[30:0], signature[31]} ^ {20'd0, flag, dhalf, dout};
            if (cycles == 17) begin
                long_conversions = long_conversions + 1;
                extra_compared = extra_compared + (plates_last != plates_before);
            end
            cycles = 0;
            lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
            input_halves = 2 * ($signed({1'b0, lfsr[9:0]}) - 512) + 1;
            corr2 = ~corr2;
        end
        plates_before = plates_last;
        plates_last = {p_a, p_b, n_a, n_b};
    end

    initial begin
        #(3 * PERIOD) rst_n = 1'b1;
        wait (conversions == 1);
        if (!$test$plusargs("novcd")) begin
            $dumpfile("activity.vcd");
            $dumpvars(0, dut);
        end
        wait (conversions == CONVERSIONS + 1);
        #1;
        $dumpoff;
        $display("conversions = %0d", conversions - 1);
        $display("flagged = %0d", flagged);
        $display("corr2_conversions = %0d", long_conversions);
        $display("extra_compared = %0d", extra_compared);
        $display("signature = %0d", signature);
        $finish;
    end

endmodule
