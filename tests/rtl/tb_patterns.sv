`timescale 1ns / 1ps

// Bank pattern of every cycle for a list of codes. The comparator gives the bits of each code in
// cycles 3 to 12 and 0 in the check and swap cycles.
module tb_patterns;

    localparam int CONVERSIONS = 12;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic decision;
    logic sample, rst_top, drv_en, cmp_fast, dhalf, flag, eoc;
    logic [8:0] p_a, p_b, n_a, n_b;
    logic [9:0] dout;
    logic [9:0] target = '0;

    sar_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .FAST(1'b1), .SWAP_EN(1'b1), .CORR2(1'b0), .CMP_P(~decision), .CMP_N(decision),
        .SAMPLE(sample), .RST_TOP(rst_top), .DRV_EN(drv_en), .CMP_FAST(cmp_fast),
        .P_A(p_a), .P_B(p_b), .N_A(n_a), .N_B(n_b),
        .DOUT(dout), .DHALF(dhalf), .FLAG(flag), .EOC(eoc));

    always #31.25 clk = ~clk;

    function automatic logic [9:0] code_of(input int index);
        case (index)
            0: code_of = 10'd0;
            1: code_of = 10'd1023;
            2: code_of = 10'd51;
            3: code_of = 10'd972;
            4: code_of = 10'd511;
            5: code_of = 10'd512;
            6: code_of = 10'd1;
            7: code_of = 10'd1022;
            8: code_of = 10'd2;
            9: code_of = 10'd640;
            10: code_of = 10'd383;
            default: code_of = 10'd682;
        endcase
    endfunction

    assign decision = (dut.cycle >= 4'd3 && dut.cycle <= 4'd12) ? target[4'd12 - dut.cycle] : 1'b0;

    int conversion = -1;

    initial begin
        #40;
        $display("reset pa %03h pb %03h na %03h nb %03h", p_a, p_b, n_a, n_b);
        #(160) rst_n = 1'b1;
        forever begin
            @(posedge clk);
            #1;
            if (dut.armed && dut.cycle == 4'd0) begin
                conversion++;
                if (conversion == CONVERSIONS) $finish;
                target = code_of(conversion);
            end
            if (conversion >= 0)
                $display("code %0d cycle %0d pa %03h pb %03h na %03h nb %03h", target, dut.cycle, p_a, p_b, n_a, n_b);
        end
    end

    initial begin
        #(62.5 * 16 * (CONVERSIONS + 2));
        $display("timeout");
        $finish;
    end

endmodule
