eight-point conversion, fast mode, two-LSB correction
.param period=62.5n t_reset=1.5u fast_mode=1 tmax=1n conversions=8 corr2=1
.include ../../circuits/sar_adc.spice
.include eight_point.inc

* VCM starts at its level, so a reset of 1.5 us charges the boosters; eight_fast runs the 3 us start-up
.ic v(xadc.vcm)={0.75 * vref}

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save eoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dhalf flag vd time_first time_last vdd_source vref_source vsupply#branch vreference#branch
run
let t_first = v(time_first)[0]
let t_last = v(time_last)[0]
meas tran i_vdd avg i(vsupply) from=$&t_first to=$&t_last
meas tran i_vref avg i(vreference) from=$&t_first to=$&t_last
let power_uw = -1e6 * (i_vdd * v(vdd_source)[length(time) - 1] + i_vref * v(vref_source)[length(time) - 1])
print power_uw
rusage traniter tranpoints time
wrdata eight_point.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dhalf) v(flag) v(vd)
.endc
.end
