// ngspice d_cosim port. Its Verilator shim reads an output vector through an int mask, so no
// vector is wider than 32 bits; the build checks the order that vlnggen gives the vectors.
module sar_ctrl_cosim (
    input  wire [6:0]  din,
    output wire [16:0] status,
    output wire [17:0] dac_p,
    output wire [17:0] dac_n
);

    sar_ctrl controller (
        .CLK(din[0]), .RST_N(din[1]), .FAST(din[2]), .SWAP_EN(din[3]), .CMP_P(din[4]), .CMP_N(din[5]), .CORR2(din[6]),
        .SAMPLE(status[0]), .RST_TOP(status[1]), .DRV_EN(status[2]), .CMP_FAST(status[3]),
        .DOUT(status[13:4]), .DHALF(status[14]), .FLAG(status[15]), .EOC(status[16]),
        .P_A(dac_p[8:0]), .P_B(dac_p[17:9]), .N_A(dac_n[8:0]), .N_B(dac_n[17:9]));

endmodule
