`timescale 1ns / 1ps

module sar_adc_model (
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       FAST,
    input  logic       SWAP_EN,
    input  logic       CORR2,
    output logic [9:0] DOUT,
    output logic       DHALF,
    output logic       FLAG,
    output logic       EOC
);

    logic       sample, rst_top, drv_en, cmp_fast, cmp_p, cmp_n;
    logic [8:0] p_a, p_b, n_a, n_b;

    sar_analog analog (
        .VINP(VINP), .VINN(VINN), .CLK(CLK), .SAMPLE(sample), .RST_TOP(rst_top), .DRV_EN(drv_en),
        .CMP_FAST(cmp_fast), .P_A(p_a), .P_B(p_b), .N_A(n_a), .N_B(n_b), .CMP_P(cmp_p), .CMP_N(cmp_n));

    sar_ctrl ctrl (
        .CLK(CLK), .RST_N(RST_N), .FAST(FAST), .SWAP_EN(SWAP_EN), .CORR2(CORR2), .CMP_P(cmp_p), .CMP_N(cmp_n),
        .SAMPLE(sample), .RST_TOP(rst_top), .DRV_EN(drv_en), .CMP_FAST(cmp_fast),
        .P_A(p_a), .P_B(p_b), .N_A(n_a), .N_B(n_b),
        .DOUT(DOUT), .DHALF(DHALF), .FLAG(FLAG), .EOC(EOC));

endmodule
