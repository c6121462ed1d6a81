dac_weights: weight of every group of both banks in both halves, from the floating top plates
* a hundredth of a unit is 19 uV on the top plate, so the default tolerance is too coarse
.options method=gear reltol=1e-5
.param period=62.5n edge=0.1n read_ahead=2n
.include ../../circuits/sar_adc.spice
.include ../controller/controller_timing.inc

* park after a two-period supply ramp and the 3 us reset that the divider needs
.param t_ramp={2 * period}
.param t_start={50 * period}

* step slots in clock periods from the park edge; each group rises in its slot and falls in the next
.func at(slot) {t_start + slot * period}
.param slot_condition={edge_d9_step}
.param slot_pa={slot_condition + 2}
.param slot_p_exchange={slot_pa + 18}
.param slot_pb={slot_p_exchange + 1}
.param slot_na={slot_pb + 18}
.param slot_n_exchange={slot_na + 18}
.param slot_nb={slot_n_exchange + 1}
.param t_stop={at(slot_nb + 18)}

* supplies ramped from zero, reference and a mid-scale input
VSUPPLY vdd_source 0 PWL(0 0 {t_ramp} {vdd})
RSUPPLY vdd_source vdd 1
VREFERENCE vref_source 0 PWL(0 0 {t_ramp} {vref})
RREFERENCE vref_source vref 10
VINP vinp_source 0 {vicm}
RINP vinp_source vinp 100
VINN vinn_source 0 {vicm}
RINN vinn_source vinn 100

* The clock is held high, so the comparator stays precharged and no decision kicks the floating
* top plates.
VCLOCK clock_source 0 PWL(0 0 {t_ramp} {vdd})
XCLOCK clk clock_source vdd 0 sg13g2_buf_4
VFAST cmp_fast_in 0 PWL(0 0 {t_ramp} {vdd})
XBUF_CMP_FAST cmp_fast cmp_fast_in vdd 0 sg13g2_buf_1

* park, track and release of the top plates as in a conversion
VSAMPLE sample_in 0 PWL(0 0 {at(edge_sample_rise)} 0 {at(edge_sample_rise) + edge} {vdd} {at(edge_sample_fall)} {vdd} {at(edge_sample_fall) + edge} 0)
XBUF_SAMPLE sample sample_in vdd 0 sg13g2_buf_1
VRST_TOP rst_top_in 0 PWL(0 0 {at(edge_rst_top_rise)} 0 {at(edge_rst_top_rise) + edge} {vdd} {at(edge_rst_top_fall)} {vdd} {at(edge_rst_top_fall) + edge} 0)
XBUF_RST_TOP rst_top rst_top_in vdd 0 sg13g2_buf_1
VDRV_EN drv_en_in 0 PWL(0 0 {t_ramp} {vdd} {at(edge_drv_en_fall)} {vdd} {at(edge_drv_en_fall) + edge} 0 {at(edge_drv_en_rise)} 0 {at(edge_drv_en_rise) + edge} {vdd})
XBUF_DRV_EN drv_en drv_en_in vdd 0 sg13g2_buf_1

* Both a banks rise for one period before the first step. With the clock high the comparator's tail
* floats, and the first rise of a top plate charges it through the input pair, which moved the first
* step it met by 0.07 unit. Charged above any later level, the tail stays put.

* Bank b is measured from the exchanged start pattern (bank a at vref, bank b at vss), so each
* group of either bank rises from the same top-plate level over its own swing.

* p half, bank a from the start pattern, then bank b after the exchange
VPA8 pa8_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_pa)} 0 {at(slot_pa) + edge} {vdd} {at(slot_pa + 1)} {vdd} {at(slot_pa + 1) + edge} 0 {at(slot_p_exchange)} 0 {at(slot_p_exchange) + edge} {vdd})
XBUF_PA8 pa8 pa8_in vdd 0 sg13g2_buf_1
VPA7 pa7_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_pa + 2)} 0 {at(slot_pa + 2) + edge} {vdd} {at(slot_pa + 3)} {vdd} {at(slot_pa + 3) + edge} 0 {at(slot_p_exchange)} 0 {at(slot_p_exchange) + edge} {vdd})
XBUF_PA7 pa7 pa7_in vdd 0 sg13g2_buf_1
VPA6 pa6_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_pa + 4)} 0 {at(slot_pa + 4) + edge} {vdd} {at(slot_pa + 5)} {vdd} {at(slot_pa + 5) + edge} 0 {at(slot_p_exchange)} 0 {at(slot_p_exchange) + edge} {vdd})
XBUF_PA6 pa6 pa6_in vdd 0 sg13g2_buf_1
VPA5 pa5_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_pa + 6)} 0 {at(slot_pa + 6) + edge} {vdd} {at(slot_pa + 7)} {vdd} {at(slot_pa + 7) + edge} 0 {at(slot_p_exchange)} 0 {at(slot_p_exchange) + edge} {vdd})
XBUF_PA5 pa5 pa5_in vdd 0 sg13g2_buf_1
VPA4 pa4_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_pa + 8)} 0 {at(slot_pa + 8) + edge} {vdd} {at(slot_pa + 9)} {vdd} {at(slot_pa + 9) + edge} 0 {at(slot_p_exchange)} 0 {at(slot_p_exchange) + edge} {vdd})
XBUF_PA4 pa4 pa4_in vdd 0 sg13g2_buf_1
VPA3 pa3_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_pa + 10)} 0 {at(slot_pa + 10) + edge} {vdd} {at(slot_pa + 11)} {vdd} {at(slot_pa + 11) + edge} 0 {at(slot_p_exchange)} 0 {at(slot_p_exchange) + edge} {vdd})
XBUF_PA3 pa3 pa3_in vdd 0 sg13g2_buf_1
VPA2 pa2_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_pa + 12)} 0 {at(slot_pa + 12) + edge} {vdd} {at(slot_pa + 13)} {vdd} {at(slot_pa + 13) + edge} 0 {at(slot_p_exchange)} 0 {at(slot_p_exchange) + edge} {vdd})
XBUF_PA2 pa2 pa2_in vdd 0 sg13g2_buf_1
VPA1 pa1_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_pa + 14)} 0 {at(slot_pa + 14) + edge} {vdd} {at(slot_pa + 15)} {vdd} {at(slot_pa + 15) + edge} 0 {at(slot_p_exchange)} 0 {at(slot_p_exchange) + edge} {vdd})
XBUF_PA1 pa1 pa1_in vdd 0 sg13g2_buf_1
VPA0 pa0_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_pa + 16)} 0 {at(slot_pa + 16) + edge} {vdd} {at(slot_pa + 17)} {vdd} {at(slot_pa + 17) + edge} 0 {at(slot_p_exchange)} 0 {at(slot_p_exchange) + edge} {vdd})
XBUF_PA0 pa0 pa0_in vdd 0 sg13g2_buf_1
VPB8 pb8_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_p_exchange)} {vdd} {at(slot_p_exchange) + edge} 0 {at(slot_pb)} 0 {at(slot_pb) + edge} {vdd} {at(slot_pb + 1)} {vdd} {at(slot_pb + 1) + edge} 0)
XBUF_PB8 pb8 pb8_in vdd 0 sg13g2_buf_1
VPB7 pb7_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_p_exchange)} {vdd} {at(slot_p_exchange) + edge} 0 {at(slot_pb + 2)} 0 {at(slot_pb + 2) + edge} {vdd} {at(slot_pb + 3)} {vdd} {at(slot_pb + 3) + edge} 0)
XBUF_PB7 pb7 pb7_in vdd 0 sg13g2_buf_1
VPB6 pb6_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_p_exchange)} {vdd} {at(slot_p_exchange) + edge} 0 {at(slot_pb + 4)} 0 {at(slot_pb + 4) + edge} {vdd} {at(slot_pb + 5)} {vdd} {at(slot_pb + 5) + edge} 0)
XBUF_PB6 pb6 pb6_in vdd 0 sg13g2_buf_1
VPB5 pb5_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_p_exchange)} {vdd} {at(slot_p_exchange) + edge} 0 {at(slot_pb + 6)} 0 {at(slot_pb + 6) + edge} {vdd} {at(slot_pb + 7)} {vdd} {at(slot_pb + 7) + edge} 0)
XBUF_PB5 pb5 pb5_in vdd 0 sg13g2_buf_1
VPB4 pb4_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_p_exchange)} {vdd} {at(slot_p_exchange) + edge} 0 {at(slot_pb + 8)} 0 {at(slot_pb + 8) + edge} {vdd} {at(slot_pb + 9)} {vdd} {at(slot_pb + 9) + edge} 0)
XBUF_PB4 pb4 pb4_in vdd 0 sg13g2_buf_1
VPB3 pb3_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_p_exchange)} {vdd} {at(slot_p_exchange) + edge} 0 {at(slot_pb + 10)} 0 {at(slot_pb + 10) + edge} {vdd} {at(slot_pb + 11)} {vdd} {at(slot_pb + 11) + edge} 0)
XBUF_PB3 pb3 pb3_in vdd 0 sg13g2_buf_1
VPB2 pb2_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_p_exchange)} {vdd} {at(slot_p_exchange) + edge} 0 {at(slot_pb + 12)} 0 {at(slot_pb + 12) + edge} {vdd} {at(slot_pb + 13)} {vdd} {at(slot_pb + 13) + edge} 0)
XBUF_PB2 pb2 pb2_in vdd 0 sg13g2_buf_1
VPB1 pb1_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_p_exchange)} {vdd} {at(slot_p_exchange) + edge} 0 {at(slot_pb + 14)} 0 {at(slot_pb + 14) + edge} {vdd} {at(slot_pb + 15)} {vdd} {at(slot_pb + 15) + edge} 0)
XBUF_PB1 pb1 pb1_in vdd 0 sg13g2_buf_1
VPB0 pb0_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_p_exchange)} {vdd} {at(slot_p_exchange) + edge} 0 {at(slot_pb + 16)} 0 {at(slot_pb + 16) + edge} {vdd} {at(slot_pb + 17)} {vdd} {at(slot_pb + 17) + edge} 0)
XBUF_PB0 pb0 pb0_in vdd 0 sg13g2_buf_1

* n half, bank a from the start pattern, then bank b after the exchange
VNA8 na8_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_na)} 0 {at(slot_na) + edge} {vdd} {at(slot_na + 1)} {vdd} {at(slot_na + 1) + edge} 0 {at(slot_n_exchange)} 0 {at(slot_n_exchange) + edge} {vdd})
XBUF_NA8 na8 na8_in vdd 0 sg13g2_buf_1
VNA7 na7_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_na + 2)} 0 {at(slot_na + 2) + edge} {vdd} {at(slot_na + 3)} {vdd} {at(slot_na + 3) + edge} 0 {at(slot_n_exchange)} 0 {at(slot_n_exchange) + edge} {vdd})
XBUF_NA7 na7 na7_in vdd 0 sg13g2_buf_1
VNA6 na6_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_na + 4)} 0 {at(slot_na + 4) + edge} {vdd} {at(slot_na + 5)} {vdd} {at(slot_na + 5) + edge} 0 {at(slot_n_exchange)} 0 {at(slot_n_exchange) + edge} {vdd})
XBUF_NA6 na6 na6_in vdd 0 sg13g2_buf_1
VNA5 na5_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_na + 6)} 0 {at(slot_na + 6) + edge} {vdd} {at(slot_na + 7)} {vdd} {at(slot_na + 7) + edge} 0 {at(slot_n_exchange)} 0 {at(slot_n_exchange) + edge} {vdd})
XBUF_NA5 na5 na5_in vdd 0 sg13g2_buf_1
VNA4 na4_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_na + 8)} 0 {at(slot_na + 8) + edge} {vdd} {at(slot_na + 9)} {vdd} {at(slot_na + 9) + edge} 0 {at(slot_n_exchange)} 0 {at(slot_n_exchange) + edge} {vdd})
XBUF_NA4 na4 na4_in vdd 0 sg13g2_buf_1
VNA3 na3_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_na + 10)} 0 {at(slot_na + 10) + edge} {vdd} {at(slot_na + 11)} {vdd} {at(slot_na + 11) + edge} 0 {at(slot_n_exchange)} 0 {at(slot_n_exchange) + edge} {vdd})
XBUF_NA3 na3 na3_in vdd 0 sg13g2_buf_1
VNA2 na2_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_na + 12)} 0 {at(slot_na + 12) + edge} {vdd} {at(slot_na + 13)} {vdd} {at(slot_na + 13) + edge} 0 {at(slot_n_exchange)} 0 {at(slot_n_exchange) + edge} {vdd})
XBUF_NA2 na2 na2_in vdd 0 sg13g2_buf_1
VNA1 na1_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_na + 14)} 0 {at(slot_na + 14) + edge} {vdd} {at(slot_na + 15)} {vdd} {at(slot_na + 15) + edge} 0 {at(slot_n_exchange)} 0 {at(slot_n_exchange) + edge} {vdd})
XBUF_NA1 na1 na1_in vdd 0 sg13g2_buf_1
VNA0 na0_in 0 PWL(0 0 {at(edge_park_pattern)} 0 {at(edge_park_pattern) + edge} {vdd} {at(edge_start_pattern)} {vdd} {at(edge_start_pattern) + edge} 0 {at(slot_condition)} 0 {at(slot_condition) + edge} {vdd} {at(slot_condition + 1)} {vdd} {at(slot_condition + 1) + edge} 0 {at(slot_na + 16)} 0 {at(slot_na + 16) + edge} {vdd} {at(slot_na + 17)} {vdd} {at(slot_na + 17) + edge} 0 {at(slot_n_exchange)} 0 {at(slot_n_exchange) + edge} {vdd})
XBUF_NA0 na0 na0_in vdd 0 sg13g2_buf_1
VNB8 nb8_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_n_exchange)} {vdd} {at(slot_n_exchange) + edge} 0 {at(slot_nb)} 0 {at(slot_nb) + edge} {vdd} {at(slot_nb + 1)} {vdd} {at(slot_nb + 1) + edge} 0)
XBUF_NB8 nb8 nb8_in vdd 0 sg13g2_buf_1
VNB7 nb7_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_n_exchange)} {vdd} {at(slot_n_exchange) + edge} 0 {at(slot_nb + 2)} 0 {at(slot_nb + 2) + edge} {vdd} {at(slot_nb + 3)} {vdd} {at(slot_nb + 3) + edge} 0)
XBUF_NB7 nb7 nb7_in vdd 0 sg13g2_buf_1
VNB6 nb6_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_n_exchange)} {vdd} {at(slot_n_exchange) + edge} 0 {at(slot_nb + 4)} 0 {at(slot_nb + 4) + edge} {vdd} {at(slot_nb + 5)} {vdd} {at(slot_nb + 5) + edge} 0)
XBUF_NB6 nb6 nb6_in vdd 0 sg13g2_buf_1
VNB5 nb5_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_n_exchange)} {vdd} {at(slot_n_exchange) + edge} 0 {at(slot_nb + 6)} 0 {at(slot_nb + 6) + edge} {vdd} {at(slot_nb + 7)} {vdd} {at(slot_nb + 7) + edge} 0)
XBUF_NB5 nb5 nb5_in vdd 0 sg13g2_buf_1
VNB4 nb4_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_n_exchange)} {vdd} {at(slot_n_exchange) + edge} 0 {at(slot_nb + 8)} 0 {at(slot_nb + 8) + edge} {vdd} {at(slot_nb + 9)} {vdd} {at(slot_nb + 9) + edge} 0)
XBUF_NB4 nb4 nb4_in vdd 0 sg13g2_buf_1
VNB3 nb3_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_n_exchange)} {vdd} {at(slot_n_exchange) + edge} 0 {at(slot_nb + 10)} 0 {at(slot_nb + 10) + edge} {vdd} {at(slot_nb + 11)} {vdd} {at(slot_nb + 11) + edge} 0)
XBUF_NB3 nb3 nb3_in vdd 0 sg13g2_buf_1
VNB2 nb2_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_n_exchange)} {vdd} {at(slot_n_exchange) + edge} 0 {at(slot_nb + 12)} 0 {at(slot_nb + 12) + edge} {vdd} {at(slot_nb + 13)} {vdd} {at(slot_nb + 13) + edge} 0)
XBUF_NB2 nb2 nb2_in vdd 0 sg13g2_buf_1
VNB1 nb1_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_n_exchange)} {vdd} {at(slot_n_exchange) + edge} 0 {at(slot_nb + 14)} 0 {at(slot_nb + 14) + edge} {vdd} {at(slot_nb + 15)} {vdd} {at(slot_nb + 15) + edge} 0)
XBUF_NB1 nb1 nb1_in vdd 0 sg13g2_buf_1
VNB0 nb0_in 0 PWL(0 0 {t_ramp} {vdd} {at(slot_n_exchange)} {vdd} {at(slot_n_exchange) + edge} 0 {at(slot_nb + 16)} 0 {at(slot_nb + 16) + edge} {vdd} {at(slot_nb + 17)} {vdd} {at(slot_nb + 17) + edge} 0)
XBUF_NB0 nb0 nb0_in vdd 0 sg13g2_buf_1

* converter, comparator outputs loaded by kit cells
XADC vinp vinn vref vdd vdd 0 clk sample rst_top drv_en cmp_fast pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 cmp_p cmp_n sar_adc
XLOAD_P cmp_p_load cmp_p vdd 0 sg13g2_buf_1
XLOAD_N cmp_n_load cmp_n vdd 0 sg13g2_buf_1
RLOAD_P cmp_p_load 0 1meg
RLOAD_N cmp_n_load 0 1meg

* times for the control block
VTIME_START time_start 0 {t_start}
VTIME_PERIOD time_period 0 {period}
VTIME_AHEAD time_ahead 0 {read_ahead}
VSLOT_PA slot_pa 0 {slot_pa}
VSLOT_PB slot_pb 0 {slot_pb}
VSLOT_NA slot_na 0 {slot_na}
VSLOT_NB slot_nb 0 {slot_nb}

.tran 0.1n {t_stop} 0 2n uic

.control
set num_threads=1
save xadc.topp xadc.topn time_start time_period time_ahead slot_pa slot_pb slot_na slot_nb
run
let t_start = v(time_start)[0]
let period = v(time_period)[0]
let read_ahead = v(time_ahead)[0]

* each step read before the rise, after the rise and after the fall, so a linear drift cancels
foreach half p n
  foreach bank a b
    let slot = v(slot_{$half}{$bank})[0]
    foreach index 8 7 6 5 4 3 2 1 0
      let t_before = t_start + slot * period - read_ahead
      let t_up = t_before + period
      let t_after = t_up + period
      meas tran low_{$half}{$bank}{$index} find v(xadc.top{$half}) at=$&t_before
      meas tran high_{$half}{$bank}{$index} find v(xadc.top{$half}) at=$&t_up
      meas tran back_{$half}{$bank}{$index} find v(xadc.top{$half}) at=$&t_after
      let step_{$half}{$bank}{$index} = high_{$half}{$bank}{$index} - (low_{$half}{$bank}{$index} + back_{$half}{$bank}{$index}) / 2
      print step_{$half}{$bank}{$index}
      let slot = slot + 2
    end
  end
end
rusage traniter tranpoints time
.endc
.end
