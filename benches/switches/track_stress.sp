track_stress: gate voltages of every sampling and reset device over fast conversions at the ends of the span
.param period=62.5n t_park={4 * period} tmax=0.5n
.include ../../circuits/sar_adc.spice
.include ../controller/controller_timing.inc
.include track_stress_drive.inc

.param t_stop={t_park + (3 * edge_next_park + edge_d9_step) * period}

* supplies
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source vdd 1
VREFERENCE vref_source 0 {vref}
RREFERENCE vref_source vref 10

* clock, 0.5 ns edges into a kit buffer
VCLOCK clock_source 0 PULSE(0 {vdd} 0 0.5n 0.5n {period / 2 - 0.5n} {period})
XCLOCK clk clock_source vdd 0 sg13g2_buf_4
VFAST fast_in 0 {vdd}
XBUF_FAST fast fast_in vdd 0 sg13g2_buf_1

* input at the ends of the span: codes 0, 1023, 0 and the park and track of a fourth conversion
* it steps up while the second conversion tracks, and down while it holds
.param t_up={t_park + (edge_next_park + edge_sample_rise + 0.5) * period}
.param t_down={t_park + (edge_next_park + edge_d9_step + 4) * period}
VINP vinp_source 0 PWL(0 {vicm - 0.5} {t_up} {vicm - 0.5} {t_up + 1n} {vicm + 0.5} {t_down} {vicm + 0.5} {t_down + 1n} {vicm - 0.5})
RINP vinp_source vinp 100
VINN vinn_source 0 PWL(0 {vicm + 0.5} {t_up} {vicm + 0.5} {t_up + 1n} {vicm - 0.5} {t_down} {vicm - 0.5} {t_down + 1n} {vicm + 0.5})
RINN vinn_source vinn 100

XADC vinp vinn vref vdd vdd 0 clk sample rst_top drv_en fast pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 cmp_p cmp_n sar_adc
XLOAD_P cmp_p_load cmp_p vdd 0 sg13g2_buf_1
XLOAD_N cmp_n_load cmp_n vdd 0 sg13g2_buf_1

* the top plates float in reset, so they start from the level of a conversion
.ic v(xadc.topp)=0.75 v(xadc.topn)=0.75

.tran 0.1n {t_stop} 0 {tmax}
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vinp vinn vref vdd sample rst_top xadc.topp xadc.topn xadc.vcm
+ xadc.xsample_p.hold xadc.xsample_p.cap_top xadc.xsample_p.cap_bottom xadc.xsample_p.gate xadc.xsample_p.top_gate xadc.xsample_p.discharge
+ xadc.xsample_n.hold xadc.xsample_n.cap_top xadc.xsample_n.cap_bottom xadc.xsample_n.gate xadc.xsample_n.top_gate xadc.xsample_n.discharge
+ xadc.xvcm.off xadc.xvcm.cap_top xadc.xvcm.cap_bottom xadc.xvcm.gate xadc.xvcm.top_gate xadc.xvcm.discharge xadc.xvcm.middlep xadc.xvcm.middlen
+ xadc.plate_pa8 xadc.plate_pa7 xadc.plate_pa6 xadc.plate_pa5 xadc.plate_pa4 xadc.plate_pa3 xadc.plate_pa2 xadc.plate_pa1 xadc.plate_pa0
+ xadc.plate_pb8 xadc.plate_pb7 xadc.plate_pb6 xadc.plate_pb5 xadc.plate_pb4 xadc.plate_pb3 xadc.plate_pb2 xadc.plate_pb1 xadc.plate_pb0
+ xadc.plate_na8 xadc.plate_na7 xadc.plate_na6 xadc.plate_na5 xadc.plate_na4 xadc.plate_na3 xadc.plate_na2 xadc.plate_na1 xadc.plate_na0
+ xadc.plate_nb8 xadc.plate_nb7 xadc.plate_nb6 xadc.plate_nb5 xadc.plate_nb4 xadc.plate_nb3 xadc.plate_nb2 xadc.plate_nb1 xadc.plate_nb0
run
rusage traniter tranpoints
wrdata stress.dat all
.endc
.end
