eight-point conversion, fast mode, logic supply at the low end of its range
.param period=62.5n t_reset=3u fast_mode=1 tmax=1n conversions=8 corr2=0
.include ../../circuits/sar_adc.spice
.include eight_point.inc
* ngspice keeps the last definition, so this replaces the harness's vddd={vdd}; vdd stays the corner's
.param vddd=1.08
.options method=gear reltol=1e-4

* the last microsecond of reset, with the controls static and the divider settled
VTIME_RELEASE time_release 0 {t_release}
RTIME_RELEASE time_release 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save eoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dhalf flag vd time_first time_last time_release vdd_source vddd_source vref_source vsupply#branch vlogic#branch vreference#branch
run
let t_first = v(time_first)[0]
let t_last = v(time_last)[0]
let t_quiet_end = v(time_release)[0] - 0.1u
let t_quiet_start = t_quiet_end - 1u
meas tran i_vdd avg i(vsupply) from=$&t_first to=$&t_last
meas tran i_vref avg i(vreference) from=$&t_first to=$&t_last
meas tran i_vdd_reset avg i(vsupply) from=$&t_quiet_start to=$&t_quiet_end
meas tran i_vddd_reset avg i(vlogic) from=$&t_quiet_start to=$&t_quiet_end
let power_uw = -1e6 * (i_vdd * v(vdd_source)[length(time) - 1] + i_vref * v(vref_source)[length(time) - 1])
let vdd_reset_na = -1e9 * i_vdd_reset
let vddd_reset_na = -1e9 * i_vddd_reset
let vdd_v = v(vdd_source)[length(time) - 1]
let vddd_v = v(vddd_source)[length(time) - 1]
print power_uw vdd_reset_na vddd_reset_na vdd_v vddd_v
rusage traniter tranpoints time
wrdata eight_point.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dhalf) v(flag) v(vd)
.endc
.end
