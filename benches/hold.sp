hold: top plates over the thirteen-cycle hold, converter parts driven without the logic
.param fast_mode=1 code=51
.param period={fast_mode > 0.5 ? 62.5n : 625n}
.include ../circuits/sar_adc.spice

.param t_ramp={2 * period}
.param t_park={t_ramp + 3u}
.param t_track={t_park + period}
.param t_sample={t_park + 2.5 * period}
.param t_hold={t_park + 3 * period}
.param t_stop={t_park + 16.5 * period}
.param vd={(code - 511.5) * vref / 512}

* supplies
VSUPPLY vdd_source 0 PWL(0 0 {t_ramp} {vdd})
RSUPPLY vdd_source vdd 1
VREFERENCE vref_source 0 PWL(0 0 {t_ramp} {vref})
RREFERENCE vref_source vref 10
VCLOCK clock_source 0 PULSE(0 {vdd} 0 0.5n 0.5n {period / 2 - 0.5n} {period})
XCLOCK clk clock_source vdd 0 sg13g2_buf_4

* input at the centre of the code
VINP vinp_source 0 PWL(0 0 {t_ramp} {vicm + vd / 2})
RINP vinp_source vinp 100
VINN vinn_source 0 PWL(0 0 {t_ramp} {vicm - vd / 2})
RINN vinn_source vinn 100

* park, track and sample as the controller does, then the final search pattern of the code
VSAMPLE sample_in 0 PWL(0 0 {t_track} 0 {t_track + 0.1n} {vdd} {t_hold} {vdd} {t_hold + 0.1n} 0)
VRESETTOP rst_top_in 0 PWL(0 0 {t_park} 0 {t_park + 0.1n} {vdd} {t_sample} {vdd} {t_sample + 0.1n} 0)
VENABLE drv_en_in 0 PWL(0 {vdd} {t_park + period / 2} {vdd} {t_park + period / 2 + 0.1n} 0 {t_hold} 0 {t_hold + 0.1n} {vdd})
VFAST fast_in 0 {fast_mode * vdd}
XBUF_SAMPLE sample sample_in vdd 0 sg13g2_buf_1
XBUF_RST_TOP rst_top rst_top_in vdd 0 sg13g2_buf_1
XBUF_DRV_EN drv_en drv_en_in vdd 0 sg13g2_buf_1
XBUF_FAST fast fast_in vdd 0 sg13g2_buf_1

* bank a follows d9, bank b groups d8 to d1, the d0 units stay at vref
VPA0 pa0_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 512) - 2 * floor(code / 1024))})
XBUF_PA0 pa0 pa0_in vdd 0 sg13g2_buf_1
VPA1 pa1_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 512) - 2 * floor(code / 1024))})
XBUF_PA1 pa1 pa1_in vdd 0 sg13g2_buf_1
VPA2 pa2_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 512) - 2 * floor(code / 1024))})
XBUF_PA2 pa2 pa2_in vdd 0 sg13g2_buf_1
VPA3 pa3_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 512) - 2 * floor(code / 1024))})
XBUF_PA3 pa3 pa3_in vdd 0 sg13g2_buf_1
VPA4 pa4_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 512) - 2 * floor(code / 1024))})
XBUF_PA4 pa4 pa4_in vdd 0 sg13g2_buf_1
VPA5 pa5_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 512) - 2 * floor(code / 1024))})
XBUF_PA5 pa5 pa5_in vdd 0 sg13g2_buf_1
VPA6 pa6_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 512) - 2 * floor(code / 1024))})
XBUF_PA6 pa6 pa6_in vdd 0 sg13g2_buf_1
VPA7 pa7_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 512) - 2 * floor(code / 1024))})
XBUF_PA7 pa7 pa7_in vdd 0 sg13g2_buf_1
VPA8 pa8_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 512) - 2 * floor(code / 1024))})
XBUF_PA8 pa8 pa8_in vdd 0 sg13g2_buf_1
VPB0 pb0_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * 1})
XBUF_PB0 pb0 pb0_in vdd 0 sg13g2_buf_1
VPB1 pb1_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 2) - 2 * floor(code / 4))})
XBUF_PB1 pb1 pb1_in vdd 0 sg13g2_buf_1
VPB2 pb2_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 4) - 2 * floor(code / 8))})
XBUF_PB2 pb2 pb2_in vdd 0 sg13g2_buf_1
VPB3 pb3_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 8) - 2 * floor(code / 16))})
XBUF_PB3 pb3 pb3_in vdd 0 sg13g2_buf_1
VPB4 pb4_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 16) - 2 * floor(code / 32))})
XBUF_PB4 pb4 pb4_in vdd 0 sg13g2_buf_1
VPB5 pb5_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 32) - 2 * floor(code / 64))})
XBUF_PB5 pb5 pb5_in vdd 0 sg13g2_buf_1
VPB6 pb6_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 64) - 2 * floor(code / 128))})
XBUF_PB6 pb6 pb6_in vdd 0 sg13g2_buf_1
VPB7 pb7_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 128) - 2 * floor(code / 256))})
XBUF_PB7 pb7 pb7_in vdd 0 sg13g2_buf_1
VPB8 pb8_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (floor(code / 256) - 2 * floor(code / 512))})
XBUF_PB8 pb8 pb8_in vdd 0 sg13g2_buf_1
VNA0 na0_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 512) - 2 * floor(code / 1024)))})
XBUF_NA0 na0 na0_in vdd 0 sg13g2_buf_1
VNA1 na1_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 512) - 2 * floor(code / 1024)))})
XBUF_NA1 na1 na1_in vdd 0 sg13g2_buf_1
VNA2 na2_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 512) - 2 * floor(code / 1024)))})
XBUF_NA2 na2 na2_in vdd 0 sg13g2_buf_1
VNA3 na3_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 512) - 2 * floor(code / 1024)))})
XBUF_NA3 na3 na3_in vdd 0 sg13g2_buf_1
VNA4 na4_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 512) - 2 * floor(code / 1024)))})
XBUF_NA4 na4 na4_in vdd 0 sg13g2_buf_1
VNA5 na5_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 512) - 2 * floor(code / 1024)))})
XBUF_NA5 na5 na5_in vdd 0 sg13g2_buf_1
VNA6 na6_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 512) - 2 * floor(code / 1024)))})
XBUF_NA6 na6 na6_in vdd 0 sg13g2_buf_1
VNA7 na7_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 512) - 2 * floor(code / 1024)))})
XBUF_NA7 na7 na7_in vdd 0 sg13g2_buf_1
VNA8 na8_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 512) - 2 * floor(code / 1024)))})
XBUF_NA8 na8 na8_in vdd 0 sg13g2_buf_1
VNB0 nb0_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * 1})
XBUF_NB0 nb0 nb0_in vdd 0 sg13g2_buf_1
VNB1 nb1_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 2) - 2 * floor(code / 4)))})
XBUF_NB1 nb1 nb1_in vdd 0 sg13g2_buf_1
VNB2 nb2_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 4) - 2 * floor(code / 8)))})
XBUF_NB2 nb2 nb2_in vdd 0 sg13g2_buf_1
VNB3 nb3_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 8) - 2 * floor(code / 16)))})
XBUF_NB3 nb3 nb3_in vdd 0 sg13g2_buf_1
VNB4 nb4_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 16) - 2 * floor(code / 32)))})
XBUF_NB4 nb4 nb4_in vdd 0 sg13g2_buf_1
VNB5 nb5_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 32) - 2 * floor(code / 64)))})
XBUF_NB5 nb5 nb5_in vdd 0 sg13g2_buf_1
VNB6 nb6_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 64) - 2 * floor(code / 128)))})
XBUF_NB6 nb6 nb6_in vdd 0 sg13g2_buf_1
VNB7 nb7_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 128) - 2 * floor(code / 256)))})
XBUF_NB7 nb7 nb7_in vdd 0 sg13g2_buf_1
VNB8 nb8_in 0 PWL(0 {vdd} {t_park + period} {vdd} {t_park + period + 0.1n} {vdd * (1 - (floor(code / 256) - 2 * floor(code / 512)))})
XBUF_NB8 nb8 nb8_in vdd 0 sg13g2_buf_1

XADC vinp vinn vref vdd vdd 0 clk sample rst_top drv_en fast pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 cmp_p cmp_n sar_adc
XLOAD_P cmp_p_load cmp_p vdd 0 sg13g2_buf_1
XLOAD_N cmp_n_load cmp_n vdd 0 sg13g2_buf_1
RLOAD_P cmp_p_load 0 1meg
RLOAD_N cmp_n_load 0 1meg
VTIME_START time_start 0 {t_hold + period / 2}
VTIME_END time_end 0 {t_hold + 13 * period}
RTIME_START time_start 0 1meg
RTIME_END time_end 0 1meg
.tran {period / 50} {t_stop} 0 {period / 50} uic
.options method=gear reltol=1e-4

.control
set num_threads=1
save xadc.topp xadc.topn time_start time_end
run
let t_start = v(time_start)[0]
let t_end = v(time_end)[0]
meas tran topp_start find v(xadc.topp) at=$&t_start
meas tran topn_start find v(xadc.topn) at=$&t_start
meas tran topp_end find v(xadc.topp) at=$&t_end
meas tran topn_end find v(xadc.topn) at=$&t_end
let droop_uv = 1e6 * ((topp_end - topn_end) - (topp_start - topn_start))
* referred to the top plates, where one lsb is about 0.97 of vref/512
let droop_lsb = droop_uv / 1953.125
print topp_start topn_start topp_end topn_end droop_uv droop_lsb
.endc
.end
