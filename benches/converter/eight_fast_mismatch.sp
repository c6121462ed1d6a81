eight-point conversion with mismatch, then the comparator's offset in the same sample
.param period=62.5n t_reset=3u fast_mode=1 tmax=1n conversions=8 corr2=0
.include ../../circuits/sar_adc.spice
.include eight_point.inc

* After the eighth conversion the top plates are forced through 1 ohm to a differential ramp while the
* logic goes on converting, so the comparator decides on the forced level once a cycle. The offset is
* read in the same netlist, because every instance draws its mismatch in netlist order.
.param t_force={t_first + conversions * t_conversion + period}
.param ramp_cycles=64 ramp_span=8m force_common=0.65
.param t_stop={t_force + (ramp_cycles + 2) * period}
VFORCE_DIFF force_diff 0 PWL(0 {-ramp_span} {t_force + period} {-ramp_span} {t_force + (ramp_cycles + 1) * period} {ramp_span})
BFORCE_P xadc.topp 0 I={(v(xadc.topp) - force_common - v(force_diff) / 2) * min(max((time - t_force) / 10n, 0), 1)}
BFORCE_N xadc.topn 0 I={(v(xadc.topn) - force_common + v(force_diff) / 2) * min(max((time - t_force) / 10n, 0), 1)}
VTIME_FORCE time_force 0 {t_force}
RTIME_FORCE time_force 0 1meg

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save eoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dhalf flag vd clk cmp_p cmp_n rst_top force_diff time_force
run
rusage traniter tranpoints time
wrdata eight_point.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dhalf) v(flag) v(vd)
wrdata comparator_flip.dat v(clk) v(cmp_p) v(cmp_n) v(rst_top) v(force_diff) v(time_force)
.endc
.end
