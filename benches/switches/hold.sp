hold: top plates over the thirteen-cycle hold, converter parts driven without the logic
.param fast_mode=1 code=51 tmax=0.5n
.param period={fast_mode > 0.5 ? 62.5n : 625n}
.param slow_period=625n
.include ../../circuits/sar_adc.spice
.include ../controller/controller_timing.inc

* the park starts on a rising clock edge at least 3 us after the supply ramp
.param t_ramp={2 * period}
.param t_park={(floor((t_ramp + 3u) / period) + 1) * period}
.param vd={(code - 511.5) * vref / 512}
.param hold_cycles={edge_swap_far_step + 0.5 - edge_rst_top_fall}

* The start pattern, in which D9 is decided, is held until the D9 step, then the final pattern of the
* code. At the next park edge the start pattern returns instead of a park, so that both reads, a
* whole hold apart and just before a rising edge, see the same pattern and the same comparator
* decision. The window holds one cycle at the extreme plate levels of the D9 cycle.
.param t_park_pattern={t_park + edge_park_pattern * period}
.param t_start_pattern={t_park + edge_start_pattern * period}
.param t_final={t_park + edge_d9_step * period}
.param t_return={t_park + edge_next_park * period}
.param t_read_start={t_final - 1n}
.param t_read_end={t_read_start + hold_cycles * period}
.param t_stop={t_read_end + 2n}

* bits of the code
.param bit9={floor(code / 512) - 2 * floor(code / 1024)}
.param bit8={floor(code / 256) - 2 * floor(code / 512)}
.param bit7={floor(code / 128) - 2 * floor(code / 256)}
.param bit6={floor(code / 64) - 2 * floor(code / 128)}
.param bit5={floor(code / 32) - 2 * floor(code / 64)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}

* supplies
VSUPPLY vdd_source 0 PWL(0 0 {t_ramp} {vdd})
RSUPPLY vdd_source vdd 1
VREFERENCE vref_source 0 PWL(0 0 {t_ramp} {vref})
RREFERENCE vref_source vref 10

* clock, 0.5 ns edges into a kit buffer
VCLOCK clock_source 0 PULSE(0 {vdd} 0 0.5n 0.5n {period / 2 - 0.5n} {period})
XCLOCK clk clock_source vdd 0 sg13g2_buf_4

* input at the centre of the code
VINP vinp_source 0 PWL(0 0 {t_ramp} {vicm + vd / 2})
RINP vinp_source vinp 100
VINN vinn_source 0 PWL(0 0 {t_ramp} {vicm - vd / 2})
RINN vinn_source vinn 100

* controls of one conversion, reset until the park
VSAMPLE sample_in 0 PWL(0 0 {t_park + edge_sample_rise * period} 0 {t_park + edge_sample_rise * period + 0.1n} {vdd}
+ {t_park + edge_sample_fall * period} {vdd} {t_park + edge_sample_fall * period + 0.1n} 0)
VRST_TOP rst_top_in 0 PWL(0 0 {t_park + edge_rst_top_rise * period} 0 {t_park + edge_rst_top_rise * period + 0.1n} {vdd}
+ {t_park + edge_rst_top_fall * period} {vdd} {t_park + edge_rst_top_fall * period + 0.1n} 0)
VDRV_EN drv_en_in 0 PWL(0 {vdd} {t_park + edge_drv_en_fall * period} {vdd} {t_park + edge_drv_en_fall * period + 0.1n} 0
+ {t_park + edge_drv_en_rise * period} 0 {t_park + edge_drv_en_rise * period + 0.1n} {vdd})
VFAST fast_in 0 {fast_mode * vdd}
XBUF_SAMPLE sample sample_in vdd 0 sg13g2_buf_1
XBUF_RST_TOP rst_top rst_top_in vdd 0 sg13g2_buf_1
XBUF_DRV_EN drv_en drv_en_in vdd 0 sg13g2_buf_1
XBUF_FAST fast fast_in vdd 0 sg13g2_buf_1

* bank patterns: reset, park, start, final pattern of the code, start
VPA8 pa8_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {bit9 * vdd} {t_return} {bit9 * vdd} {t_return + 0.1n} 0)
XBUF_PA8 pa8 pa8_in vdd 0 sg13g2_buf_1
VPA7 pa7_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {bit9 * vdd} {t_return} {bit9 * vdd} {t_return + 0.1n} 0)
XBUF_PA7 pa7 pa7_in vdd 0 sg13g2_buf_1
VPA6 pa6_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {bit9 * vdd} {t_return} {bit9 * vdd} {t_return + 0.1n} 0)
XBUF_PA6 pa6 pa6_in vdd 0 sg13g2_buf_1
VPA5 pa5_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {bit9 * vdd} {t_return} {bit9 * vdd} {t_return + 0.1n} 0)
XBUF_PA5 pa5 pa5_in vdd 0 sg13g2_buf_1
VPA4 pa4_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {bit9 * vdd} {t_return} {bit9 * vdd} {t_return + 0.1n} 0)
XBUF_PA4 pa4 pa4_in vdd 0 sg13g2_buf_1
VPA3 pa3_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {bit9 * vdd} {t_return} {bit9 * vdd} {t_return + 0.1n} 0)
XBUF_PA3 pa3 pa3_in vdd 0 sg13g2_buf_1
VPA2 pa2_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {bit9 * vdd} {t_return} {bit9 * vdd} {t_return + 0.1n} 0)
XBUF_PA2 pa2 pa2_in vdd 0 sg13g2_buf_1
VPA1 pa1_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {bit9 * vdd} {t_return} {bit9 * vdd} {t_return + 0.1n} 0)
XBUF_PA1 pa1 pa1_in vdd 0 sg13g2_buf_1
VPA0 pa0_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {bit9 * vdd} {t_return} {bit9 * vdd} {t_return + 0.1n} 0)
XBUF_PA0 pa0 pa0_in vdd 0 sg13g2_buf_1
VPB8 pb8_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {bit8 * vdd} {t_return} {bit8 * vdd} {t_return + 0.1n} {vdd})
XBUF_PB8 pb8 pb8_in vdd 0 sg13g2_buf_1
VPB7 pb7_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {bit7 * vdd} {t_return} {bit7 * vdd} {t_return + 0.1n} {vdd})
XBUF_PB7 pb7 pb7_in vdd 0 sg13g2_buf_1
VPB6 pb6_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {bit6 * vdd} {t_return} {bit6 * vdd} {t_return + 0.1n} {vdd})
XBUF_PB6 pb6 pb6_in vdd 0 sg13g2_buf_1
VPB5 pb5_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {bit5 * vdd} {t_return} {bit5 * vdd} {t_return + 0.1n} {vdd})
XBUF_PB5 pb5 pb5_in vdd 0 sg13g2_buf_1
VPB4 pb4_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {bit4 * vdd} {t_return} {bit4 * vdd} {t_return + 0.1n} {vdd})
XBUF_PB4 pb4 pb4_in vdd 0 sg13g2_buf_1
VPB3 pb3_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {bit3 * vdd} {t_return} {bit3 * vdd} {t_return + 0.1n} {vdd})
XBUF_PB3 pb3 pb3_in vdd 0 sg13g2_buf_1
VPB2 pb2_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {bit2 * vdd} {t_return} {bit2 * vdd} {t_return + 0.1n} {vdd})
XBUF_PB2 pb2 pb2_in vdd 0 sg13g2_buf_1
VPB1 pb1_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {bit1 * vdd} {t_return} {bit1 * vdd} {t_return + 0.1n} {vdd})
XBUF_PB1 pb1 pb1_in vdd 0 sg13g2_buf_1
VPB0 pb0_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {vdd} {t_return} {vdd} {t_return + 0.1n} {vdd})
XBUF_PB0 pb0 pb0_in vdd 0 sg13g2_buf_1
VNA8 na8_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {(1 - bit9) * vdd} {t_return} {(1 - bit9) * vdd} {t_return + 0.1n} 0)
XBUF_NA8 na8 na8_in vdd 0 sg13g2_buf_1
VNA7 na7_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {(1 - bit9) * vdd} {t_return} {(1 - bit9) * vdd} {t_return + 0.1n} 0)
XBUF_NA7 na7 na7_in vdd 0 sg13g2_buf_1
VNA6 na6_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {(1 - bit9) * vdd} {t_return} {(1 - bit9) * vdd} {t_return + 0.1n} 0)
XBUF_NA6 na6 na6_in vdd 0 sg13g2_buf_1
VNA5 na5_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {(1 - bit9) * vdd} {t_return} {(1 - bit9) * vdd} {t_return + 0.1n} 0)
XBUF_NA5 na5 na5_in vdd 0 sg13g2_buf_1
VNA4 na4_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {(1 - bit9) * vdd} {t_return} {(1 - bit9) * vdd} {t_return + 0.1n} 0)
XBUF_NA4 na4 na4_in vdd 0 sg13g2_buf_1
VNA3 na3_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {(1 - bit9) * vdd} {t_return} {(1 - bit9) * vdd} {t_return + 0.1n} 0)
XBUF_NA3 na3 na3_in vdd 0 sg13g2_buf_1
VNA2 na2_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {(1 - bit9) * vdd} {t_return} {(1 - bit9) * vdd} {t_return + 0.1n} 0)
XBUF_NA2 na2 na2_in vdd 0 sg13g2_buf_1
VNA1 na1_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {(1 - bit9) * vdd} {t_return} {(1 - bit9) * vdd} {t_return + 0.1n} 0)
XBUF_NA1 na1 na1_in vdd 0 sg13g2_buf_1
VNA0 na0_in 0 PWL(0 0 {t_park_pattern} 0 {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} 0 {t_final} 0 {t_final + 0.1n} {(1 - bit9) * vdd} {t_return} {(1 - bit9) * vdd} {t_return + 0.1n} 0)
XBUF_NA0 na0 na0_in vdd 0 sg13g2_buf_1
VNB8 nb8_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {(1 - bit8) * vdd} {t_return} {(1 - bit8) * vdd} {t_return + 0.1n} {vdd})
XBUF_NB8 nb8 nb8_in vdd 0 sg13g2_buf_1
VNB7 nb7_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {(1 - bit7) * vdd} {t_return} {(1 - bit7) * vdd} {t_return + 0.1n} {vdd})
XBUF_NB7 nb7 nb7_in vdd 0 sg13g2_buf_1
VNB6 nb6_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {(1 - bit6) * vdd} {t_return} {(1 - bit6) * vdd} {t_return + 0.1n} {vdd})
XBUF_NB6 nb6 nb6_in vdd 0 sg13g2_buf_1
VNB5 nb5_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {(1 - bit5) * vdd} {t_return} {(1 - bit5) * vdd} {t_return + 0.1n} {vdd})
XBUF_NB5 nb5 nb5_in vdd 0 sg13g2_buf_1
VNB4 nb4_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {(1 - bit4) * vdd} {t_return} {(1 - bit4) * vdd} {t_return + 0.1n} {vdd})
XBUF_NB4 nb4 nb4_in vdd 0 sg13g2_buf_1
VNB3 nb3_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {(1 - bit3) * vdd} {t_return} {(1 - bit3) * vdd} {t_return + 0.1n} {vdd})
XBUF_NB3 nb3 nb3_in vdd 0 sg13g2_buf_1
VNB2 nb2_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {(1 - bit2) * vdd} {t_return} {(1 - bit2) * vdd} {t_return + 0.1n} {vdd})
XBUF_NB2 nb2 nb2_in vdd 0 sg13g2_buf_1
VNB1 nb1_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {(1 - bit1) * vdd} {t_return} {(1 - bit1) * vdd} {t_return + 0.1n} {vdd})
XBUF_NB1 nb1 nb1_in vdd 0 sg13g2_buf_1
VNB0 nb0_in 0 PWL(0 {vdd} {t_park_pattern} {vdd} {t_park_pattern + 0.1n} {vdd} {t_start_pattern} {vdd} {t_start_pattern + 0.1n} {vdd} {t_final} {vdd} {t_final + 0.1n} {vdd} {t_return} {vdd} {t_return + 0.1n} {vdd})
XBUF_NB0 nb0 nb0_in vdd 0 sg13g2_buf_1

XADC vinp vinn vref vdd vdd 0 clk sample rst_top drv_en fast pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 cmp_p cmp_n sar_adc
XLOAD_P cmp_p_load cmp_p vdd 0 sg13g2_buf_1
XLOAD_N cmp_n_load cmp_n vdd 0 sg13g2_buf_1

* times and levels for the measures in .control
VTIME_START time_start 0 {t_read_start}
VTIME_END time_end 0 {t_read_end}
VTIME_DRIFT time_drift 0 {t_final + period - 1n}
VTIME_FINAL time_final 0 {t_return - 1n}
VHOLD hold_us 0 {hold_cycles * period * 1e6}
VLONGEST longest_us 0 {hold_cycles * slow_period * 1e6}
VVD vd_level 0 {vd}
RTIME_START time_start 0 1meg
RTIME_END time_end 0 1meg
RTIME_DRIFT time_drift 0 1meg
RTIME_FINAL time_final 0 1meg
RHOLD hold_us 0 1meg
RLONGEST longest_us 0 1meg
RVD vd_level 0 1meg

.tran 1n {t_stop} 0 {tmax} uic
.options method=gear reltol=1e-4
.control
set num_threads=1
save xadc.topp xadc.topn cmp_p cmp_n vref time_start time_end time_drift time_final hold_us longest_us vd_level
run
rusage traniter tranpoints
let t_start = v(time_start)[0]
let t_end = v(time_end)[0]
let t_drift = v(time_drift)[0]
let t_final = v(time_final)[0]
let hold_us = v(hold_us)[0]
let longest_us = v(longest_us)[0]
let vd = v(vd_level)[0]

* both reads just before a rising edge, the comparator decided on the start pattern
* meas keeps seven digits, so the plates are read against their coarse start level
meas tran topp_coarse find v(xadc.topp) at=$&t_start
meas tran topn_coarse find v(xadc.topn) at=$&t_start
let topp_offset = v(xadc.topp) - topp_coarse
let topn_offset = v(xadc.topn) - topn_coarse
meas tran topp_start find topp_offset at=$&t_start
meas tran topn_start find topn_offset at=$&t_start
meas tran topp_end find topp_offset at=$&t_end
meas tran topn_end find topn_offset at=$&t_end
meas tran topp_drift_start find topp_offset at=$&t_drift
meas tran topn_drift_start find topn_offset at=$&t_drift
meas tran topp_drift_end find topp_offset at=$&t_final
meas tran topn_drift_end find topn_offset at=$&t_final
meas tran topp_final find v(xadc.topp) at=$&t_final
meas tran topn_final find v(xadc.topn) at=$&t_final
meas tran decision_start find v(cmp_p) at=$&t_start
meas tran decision_end find v(cmp_p) at=$&t_end
meas tran vref_level find v(vref) at=$&t_start

* attenuation from the sampled input to the top plates, from the start pattern
let attenuation = (topn_coarse - topp_coarse) / vd
let lsb_uv = attenuation * vref_level / 512 * 1e6

* droop over the hold, with the D9 cycle and both pattern steps
let droop_p_uv = 1e6 * (topp_end - topp_start)
let droop_n_uv = 1e6 * (topn_end - topn_start)
let droop_uv = droop_p_uv - droop_n_uv
let droop_lsb = abs(droop_uv) / lsb_uv

* drift on the final pattern, from the end of its first cycle to the end of its last, with no step
let drift_us = (t_final - t_drift) * 1e6
let drift_uv_per_us = 1e6 * ((topp_drift_end - topp_drift_start) - (topn_drift_end - topn_drift_start)) / drift_us

* The longest hold is the measured one, extended on the final pattern to 13 slow cycles.
let droop_longest_lsb = abs(droop_uv + drift_uv_per_us * (longest_us - hold_us)) / lsb_uv
let comparator_same = abs(decision_end - decision_start) lt 0.1 * vref_level
let plate_p_start = topp_coarse
let plate_n_start = topn_coarse
print plate_p_start plate_n_start topp_final topn_final attenuation comparator_same
print droop_p_uv droop_n_uv droop_uv droop_lsb drift_uv_per_us droop_longest_lsb
.endc
.end
