sampling_kick: charge of the comparator's first integration on the top plates as they open, fast mode
.param period=62.5n t_park={4 * period} code=51
.include ../../circuits/sar_adc.spice
.include ../controller/controller_timing.inc
.include sampling_kick_drive.inc

.param vd={(code - 511.5) * vref / 512}
.param t_read={t_park + (edge_sample_fall + 0.5) * period - 1n}
.param t_stop={t_read + 2n}

* Two converters share the controls and the input. The comparator of XKICK integrates from the
* sampling instant as the controller clocks it; the clock of XQUIET stays high through that low
* phase, so its comparator is still precharged as the top plates open. Both are read in the
* precharge before the D9 decision.
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source vdd 1
VREFERENCE vref_source 0 {vref}
RREFERENCE vref_source vref 10

* clocks, 0.5 ns edges into a kit buffer and one kit gate each
VCLOCK clock_source 0 PULSE(0 {vdd} 0 0.5n 0.5n {period / 2 - 0.5n} {period})
XCLOCK clock clock_source vdd 0 sg13g2_buf_4
VQUIET quiet_in 0 PWL(0 0 {t_park + (edge_rst_top_fall - 0.25) * period} 0 {t_park + (edge_rst_top_fall - 0.25) * period + 0.1n} {vdd}
+ {t_park + (edge_sample_fall + 0.25) * period} {vdd} {t_park + (edge_sample_fall + 0.25) * period + 0.1n} 0)
XBUF_QUIET quiet quiet_in vdd 0 sg13g2_buf_1
XLOW low vdd 0 sg13g2_tielo
XGATE_KICK clk_kick clock low vdd 0 sg13g2_or2_1
XGATE_QUIET clk_quiet clock quiet vdd 0 sg13g2_or2_1

* input at the centre of the code
VINP vinp_source 0 {vicm + vd / 2}
RINP vinp_source vinp 100
VINN vinn_source 0 {vicm - vd / 2}
RINN vinn_source vinn 100

XKICK vinp vinn vref vdd vdd 0 clk_kick sample rst_top drv_en fast pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 kick_p kick_n sar_adc
XLOAD_KICK_P kick_p_load kick_p vdd 0 sg13g2_buf_1
XLOAD_KICK_N kick_n_load kick_n vdd 0 sg13g2_buf_1
XQUIET vinp vinn vref vdd vdd 0 clk_quiet sample rst_top drv_en fast pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 quiet_p quiet_n sar_adc
XLOAD_QUIET_P quiet_p_load quiet_p vdd 0 sg13g2_buf_1
XLOAD_QUIET_N quiet_n_load quiet_n vdd 0 sg13g2_buf_1

* the top plates float in reset, so they start from the level of a conversion
.ic v(xkick.topp)=0.75 v(xkick.topn)=0.75 v(xquiet.topp)=0.75 v(xquiet.topn)=0.75

* times and levels for the measures in .control
VTIME_READ time_read 0 {t_read}
VVD vd_level 0 {vd}
RTIME_READ time_read 0 1meg
RVD vd_level 0 1meg

.tran 0.1n {t_stop} 0 0.5n
.options method=gear reltol=1e-4
.control
set num_threads=1
save xkick.topp xkick.topn xquiet.topp xquiet.topn xkick.vcm vref clk_kick clk_quiet time_read vd_level
run
rusage traniter tranpoints
let t_read = v(time_read)[0]
let vd = v(vd_level)[0]

* differences between the converters, small enough for the seven digits that meas keeps
let differential = (v(xkick.topp) - v(xkick.topn)) - (v(xquiet.topp) - v(xquiet.topn))
let common = (v(xkick.topp) + v(xkick.topn) - v(xquiet.topp) - v(xquiet.topn)) / 2
meas tran kick_differential find differential at=$&t_read
meas tran kick_common find common at=$&t_read
meas tran quiet_p find v(xquiet.topp) at=$&t_read
meas tran quiet_n find v(xquiet.topn) at=$&t_read
meas tran vref_level find v(vref) at=$&t_read

* referred to the input through the attenuation of the start pattern
let attenuation = (quiet_n - quiet_p) / vd
let lsb = attenuation * vref_level / 512
let kick_differential_uv = kick_differential * 1e6
let kick_common_mv = kick_common * 1e3
let kick_differential_lsb = kick_differential / lsb
let kick_common_lsb = kick_common / lsb
print attenuation kick_differential_uv kick_common_mv kick_differential_lsb kick_common_lsb
.endc
.end
