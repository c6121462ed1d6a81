.param t_ramp={2*period}
.param t_release={t_ramp + t_reset + 0.75 * period}
.param t_first={(floor(t_release / period) + 3) * period}
.param t_conversion={(16 + corr2) * period}
.param t_stop={t_first + conversions * t_conversion + period}

* A deck that runs the logic from its own supply sets vddd after including this file, because
* ngspice keeps the last definition of a parameter.
.param vddd={vdd}

* supplies, ramped from zero
VSUPPLY vdd_source 0 PWL(0 0 {t_ramp} {vdd})
RSUPPLY vdd_source vdd 1
VLOGIC vddd_source 0 PWL(0 0 {t_ramp} {vddd})
RLOGIC vddd_source vddd 1
VREFERENCE vref_source 0 PWL(0 0 {t_ramp} {vref})
RREFERENCE vref_source vref 10

* clock, 0.5 ns edges into a kit buffer
VCLOCK clock_source 0 PULSE(0 {vddd} 0 0.5n 0.5n {period / 2 - 0.5n} {period})
XCLOCK clk clock_source vddd 0 sg13g2_buf_4

* static pins and reset
VRESET rst_n 0 PWL(0 0 {t_release} 0 {t_release + 0.5n} {vddd})
VFAST fast 0 {fast_mode * vddd}
VSWAP swap_en 0 {vddd}
VCORR2 corr2 0 {corr2 * vddd}

* converter
XADC vinp vinn vref vdd vddd 0 clk sample rst_top drv_en cmp_fast pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 cmp_p cmp_n sar_adc

* comparator outputs loaded by a kit cell, then into the logic
XLOAD_P cmp_p_logic cmp_p vddd 0 sg13g2_buf_1
XLOAD_N cmp_n_logic cmp_n vddd 0 sg13g2_buf_1
ABRIDGE_IN [corr2 cmp_n_logic cmp_p_logic swap_en fast rst_n clk] [digital_corr2 digital_cmp_n digital_cmp_p digital_swap digital_fast digital_rst_n digital_clk] bridge_in
.model bridge_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p

* conversion logic, verilated; its vectors status, dac_p and dac_n, each most significant bit first
ACONTROL [digital_corr2 digital_cmp_n digital_cmp_p digital_swap digital_fast digital_rst_n digital_clk] [logic_eoc logic_flag logic_dhalf logic_dout9 logic_dout8 logic_dout7 logic_dout6 logic_dout5 logic_dout4 logic_dout3 logic_dout2 logic_dout1 logic_dout0 logic_cmp_fast logic_drv_en logic_rst_top logic_sample logic_pb8 logic_pb7 logic_pb6 logic_pb5 logic_pb4 logic_pb3 logic_pb2 logic_pb1 logic_pb0 logic_pa8 logic_pa7 logic_pa6 logic_pa5 logic_pa4 logic_pa3 logic_pa2 logic_pa1 logic_pa0 logic_nb8 logic_nb7 logic_nb6 logic_nb5 logic_nb4 logic_nb3 logic_nb2 logic_nb1 logic_nb0 logic_na8 logic_na7 logic_na6 logic_na5 logic_na4 logic_na3 logic_na2 logic_na1 logic_na0] controller
.model controller d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so"

* logic outputs through inverting bridges and kit inverters
* An inverter has the output stage of sg13g2_buf_1 with half its devices, and
* forty buffers would be a quarter of the transistors that every time step evaluates.
ABRIDGE_OUT [logic_sample logic_rst_top logic_drv_en logic_cmp_fast logic_pa0 logic_pa1 logic_pa2 logic_pa3 logic_pa4 logic_pa5 logic_pa6 logic_pa7 logic_pa8 logic_pb0 logic_pb1 logic_pb2 logic_pb3 logic_pb4 logic_pb5 logic_pb6 logic_pb7 logic_pb8 logic_na0 logic_na1 logic_na2 logic_na3 logic_na4 logic_na5 logic_na6 logic_na7 logic_na8 logic_nb0 logic_nb1 logic_nb2 logic_nb3 logic_nb4 logic_nb5 logic_nb6 logic_nb7 logic_nb8] [bridge_sample bridge_rst_top bridge_drv_en bridge_cmp_fast bridge_pa0 bridge_pa1 bridge_pa2 bridge_pa3 bridge_pa4 bridge_pa5 bridge_pa6 bridge_pa7 bridge_pa8 bridge_pb0 bridge_pb1 bridge_pb2 bridge_pb3 bridge_pb4 bridge_pb5 bridge_pb6 bridge_pb7 bridge_pb8 bridge_na0 bridge_na1 bridge_na2 bridge_na3 bridge_na4 bridge_na5 bridge_na6 bridge_na7 bridge_na8 bridge_nb0 bridge_nb1 bridge_nb2 bridge_nb3 bridge_nb4 bridge_nb5 bridge_nb6 bridge_nb7 bridge_nb8] bridge_out
.model bridge_out dac_bridge out_low={vddd} out_high=0 t_rise=0.1n t_fall=0.1n
XINV_SAMPLE sample bridge_sample vddd 0 sg13g2_inv_1
XINV_RST_TOP rst_top bridge_rst_top vddd 0 sg13g2_inv_1
XINV_DRV_EN drv_en bridge_drv_en vddd 0 sg13g2_inv_1
XINV_CMP_FAST cmp_fast bridge_cmp_fast vddd 0 sg13g2_inv_1
XINV_PA0 pa0 bridge_pa0 vddd 0 sg13g2_inv_1
XINV_PA1 pa1 bridge_pa1 vddd 0 sg13g2_inv_1
XINV_PA2 pa2 bridge_pa2 vddd 0 sg13g2_inv_1
XINV_PA3 pa3 bridge_pa3 vddd 0 sg13g2_inv_1
XINV_PA4 pa4 bridge_pa4 vddd 0 sg13g2_inv_1
XINV_PA5 pa5 bridge_pa5 vddd 0 sg13g2_inv_1
XINV_PA6 pa6 bridge_pa6 vddd 0 sg13g2_inv_1
XINV_PA7 pa7 bridge_pa7 vddd 0 sg13g2_inv_1
XINV_PA8 pa8 bridge_pa8 vddd 0 sg13g2_inv_1
XINV_PB0 pb0 bridge_pb0 vddd 0 sg13g2_inv_1
XINV_PB1 pb1 bridge_pb1 vddd 0 sg13g2_inv_1
XINV_PB2 pb2 bridge_pb2 vddd 0 sg13g2_inv_1
XINV_PB3 pb3 bridge_pb3 vddd 0 sg13g2_inv_1
XINV_PB4 pb4 bridge_pb4 vddd 0 sg13g2_inv_1
XINV_PB5 pb5 bridge_pb5 vddd 0 sg13g2_inv_1
XINV_PB6 pb6 bridge_pb6 vddd 0 sg13g2_inv_1
XINV_PB7 pb7 bridge_pb7 vddd 0 sg13g2_inv_1
XINV_PB8 pb8 bridge_pb8 vddd 0 sg13g2_inv_1
XINV_NA0 na0 bridge_na0 vddd 0 sg13g2_inv_1
XINV_NA1 na1 bridge_na1 vddd 0 sg13g2_inv_1
XINV_NA2 na2 bridge_na2 vddd 0 sg13g2_inv_1
XINV_NA3 na3 bridge_na3 vddd 0 sg13g2_inv_1
XINV_NA4 na4 bridge_na4 vddd 0 sg13g2_inv_1
XINV_NA5 na5 bridge_na5 vddd 0 sg13g2_inv_1
XINV_NA6 na6 bridge_na6 vddd 0 sg13g2_inv_1
XINV_NA7 na7 bridge_na7 vddd 0 sg13g2_inv_1
XINV_NA8 na8 bridge_na8 vddd 0 sg13g2_inv_1
XINV_NB0 nb0 bridge_nb0 vddd 0 sg13g2_inv_1
XINV_NB1 nb1 bridge_nb1 vddd 0 sg13g2_inv_1
XINV_NB2 nb2 bridge_nb2 vddd 0 sg13g2_inv_1
XINV_NB3 nb3 bridge_nb3 vddd 0 sg13g2_inv_1
XINV_NB4 nb4 bridge_nb4 vddd 0 sg13g2_inv_1
XINV_NB5 nb5 bridge_nb5 vddd 0 sg13g2_inv_1
XINV_NB6 nb6 bridge_nb6 vddd 0 sg13g2_inv_1
XINV_NB7 nb7 bridge_nb7 vddd 0 sg13g2_inv_1
XINV_NB8 nb8 bridge_nb8 vddd 0 sg13g2_inv_1

* result read-out, 0 and 1 V
ABRIDGE_READ [logic_dout0 logic_dout1 logic_dout2 logic_dout3 logic_dout4 logic_dout5 logic_dout6 logic_dout7 logic_dout8 logic_dout9 logic_dhalf logic_flag logic_eoc] [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dhalf flag eoc] bridge_read
.model bridge_read dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n
RREAD_DOUT0 dout0 0 1meg
RREAD_DOUT1 dout1 0 1meg
RREAD_DOUT2 dout2 0 1meg
RREAD_DOUT3 dout3 0 1meg
RREAD_DOUT4 dout4 0 1meg
RREAD_DOUT5 dout5 0 1meg
RREAD_DOUT6 dout6 0 1meg
RREAD_DOUT7 dout7 0 1meg
RREAD_DOUT8 dout8 0 1meg
RREAD_DOUT9 dout9 0 1meg
RREAD_DHALF dhalf 0 1meg
RREAD_FLAG flag 0 1meg
RREAD_EOC eoc 0 1meg

* times for the control block
VTIME_FIRST time_first 0 {t_first}
VTIME_LAST time_last 0 {t_first + conversions * t_conversion}
RTIME_FIRST time_first 0 1meg
RTIME_LAST time_last 0 1meg

.tran {tmax} {t_stop} 0 {tmax} uic
