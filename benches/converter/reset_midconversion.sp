reset_midconversion: reset asserted in the search at code 51 and in the swap cycles at code 972, fast mode
.param period=62.5n t_park={4 * period}
.include ../../circuits/sar_adc.spice
.include ../controller/controller_timing.inc
.include reset_midconversion_drive.inc

* conversions at 51 (reset at cycle 8.25), 51, 972 (reset at cycle 14.25) and the park and track of 972;
* the reset cycles must be those given to controller_drive.py for the include above
.param reset_first=8.25 reset_second=14.25 reset_cycles=3
.param cycles_first={floor(reset_first + reset_cycles)}
.param cycles_second={floor(reset_second + reset_cycles)}
.param t_reset_first={t_park + reset_first * period}
.param t_third={t_park + (edge_next_park + edges_release_to_park + cycles_first) * period}
.param t_reset_second={t_third + reset_second * period}
.param t_stop={t_park + (edge_next_park + 2 * edges_release_to_park + cycles_first + cycles_second + edge_d9_step) * period}
.param vd_low={(51 - 511.5) * vref / 512}
.param vd_high={(972 - 511.5) * vref / 512}

* supplies
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source vdd 1
VREFERENCE vref_source 0 {vref}
RREFERENCE vref_source vref 10

* clock, 0.5 ns edges into a kit buffer
VCLOCK clock_source 0 PULSE(0 {vdd} 0 0.5n 0.5n {period / 2 - 0.5n} {period})
XCLOCK clk clock_source vdd 0 sg13g2_buf_4

* input at the centre of code 51, then of code 972 from the park of the third conversion
VINP vinp_source 0 PWL(0 {vicm + vd_low / 2} {t_third + period / 4} {vicm + vd_low / 2} {t_third + period / 4 + 1n} {vicm + vd_high / 2})
RINP vinp_source vinp 100
VINN vinn_source 0 PWL(0 {vicm - vd_low / 2} {t_third + period / 4} {vicm - vd_low / 2} {t_third + period / 4 + 1n} {vicm - vd_high / 2})
RINN vinn_source vinn 100

XADC vinp vinn vref vdd vdd 0 clk sample rst_top drv_en fast pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 cmp_p cmp_n sar_adc
XLOAD_P cmp_p_load cmp_p vdd 0 sg13g2_buf_1
XLOAD_N cmp_n_load cmp_n vdd 0 sg13g2_buf_1

* the top plates float in reset, so they start from the level of a conversion
.ic v(xadc.topp)=0.75 v(xadc.topn)=0.75

* times for the control block
VTIME_RESET_FIRST time_reset_first 0 {t_reset_first}
RTIME_RESET_FIRST time_reset_first 0 1meg
VTIME_RESET_SECOND time_reset_second 0 {t_reset_second}
RTIME_RESET_SECOND time_reset_second 0 1meg

.tran 0.1n {t_stop} 0 1n
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vinp vinn vref vdd sample rst_top fast cmp_p cmp_n xadc.topp xadc.topn xadc.vcm xadc.compare_clk
+ xadc.xsample_p.hold xadc.xsample_p.cap_top xadc.xsample_p.cap_bottom xadc.xsample_p.gate xadc.xsample_p.top_gate xadc.xsample_p.discharge
+ xadc.xsample_n.hold xadc.xsample_n.cap_top xadc.xsample_n.cap_bottom xadc.xsample_n.gate xadc.xsample_n.top_gate xadc.xsample_n.discharge
+ xadc.xvcm.off xadc.xvcm.cap_top xadc.xvcm.cap_bottom xadc.xvcm.gate xadc.xvcm.top_gate xadc.xvcm.discharge xadc.xvcm.middlep xadc.xvcm.middlen
+ xadc.plate_pa8 xadc.plate_pa7 xadc.plate_pa6 xadc.plate_pa5 xadc.plate_pa4 xadc.plate_pa3 xadc.plate_pa2 xadc.plate_pa1 xadc.plate_pa0
+ xadc.plate_pb8 xadc.plate_pb7 xadc.plate_pb6 xadc.plate_pb5 xadc.plate_pb4 xadc.plate_pb3 xadc.plate_pb2 xadc.plate_pb1 xadc.plate_pb0
+ xadc.plate_na8 xadc.plate_na7 xadc.plate_na6 xadc.plate_na5 xadc.plate_na4 xadc.plate_na3 xadc.plate_na2 xadc.plate_na1 xadc.plate_na0
+ xadc.plate_nb8 xadc.plate_nb7 xadc.plate_nb6 xadc.plate_nb5 xadc.plate_nb4 xadc.plate_nb3 xadc.plate_nb2 xadc.plate_nb1 xadc.plate_nb0
+ xadc.xcompare.clkb xadc.xcompare.slow xadc.xcompare.intp xadc.xcompare.intn xadc.xcompare.tail xadc.xcompare.stop1
+ xadc.xcompare.stop2 xadc.xcompare.taillow xadc.xcompare.fasttail xadc.xcompare.slowcapp xadc.xcompare.slowcapn
+ xadc.xcompare.latchtail xadc.xcompare.xp xadc.xcompare.xn xadc.xcompare.latp xadc.xcompare.latn xadc.xcompare.setb
+ xadc.xcompare.resetb xadc.xcompare.holdp xadc.xcompare.holdn time_reset_first time_reset_second
run

* bottom plates against the start pattern (bank a at VSS, bank b at VREF) 15 ns after each reset,
* before the next falling clock edge
let vref_level = v(vref)[length(time) - 1]
foreach moment first second
  let t_check = v(time_reset_$moment)[0] + 15n
  let worst = 0
  foreach plate pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 na8 na7 na6 na5 na4 na3 na2 na1 na0
    meas tran level find v(xadc.plate_$plate) at=$&t_check
    if abs(level) gt worst
      let worst = abs(level)
    end
  end
  foreach plate pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
    meas tran level find v(xadc.plate_$plate) at=$&t_check
    if abs(vref_level - level) gt worst
      let worst = abs(vref_level - level)
    end
  end
  let start_pattern_error_{$moment}_mv = 1e3 * worst
  print start_pattern_error_{$moment}_mv
end
rusage traniter tranpoints time
wrdata stress.dat all
.endc
.end
