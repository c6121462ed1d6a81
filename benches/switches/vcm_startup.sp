vcm_startup: vcm from zero with ramped supplies, then the first two fast conversions
.param period=62.5n t_park=20u tmax=1n
.include ../../circuits/sar_adc.spice
.include ../controller/controller_timing.inc
.include vcm_startup_drive.inc

.param t_first={t_park + edge_rst_top_fall * period}
.param t_second={t_park + (edge_next_park + edge_rst_top_fall) * period}
.param t_stop={t_park + (2 * edge_next_park + 1) * period}

* supplies ramp to their levels in 1 us, reset holds until the first park at 20 us
VSUPPLY vdd_source 0 PWL(0 0 1u {vdd})
RSUPPLY vdd_source vdd 1
VREFERENCE vref_source 0 PWL(0 0 1u {vref})
RREFERENCE vref_source vref 10

* clock, 0.5 ns edges into a kit buffer, from four cycles before the park
* The comparator plays no part in the start-up of vcm, and clocking it through the 20 us of reset
* would take most of the run.
VCLOCK clock_source 0 PULSE(0 {vdd} {t_park - 4 * period} 0.5n 0.5n {period / 2 - 0.5n} {period})
XCLOCK clk clock_source vdd 0 sg13g2_buf_4
VFAST fast_in 0 {vdd}
XBUF_FAST fast fast_in vdd 0 sg13g2_buf_1

* input at the lower end of the span, code 0
VINP vinp_source 0 {vicm - 0.5}
RINP vinp_source vinp 100
VINN vinn_source 0 {vicm + 0.5}
RINN vinn_source vinn 100

XADC vinp vinn vref vdd vdd 0 clk sample rst_top drv_en fast pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 cmp_p cmp_n sar_adc
XLOAD_P cmp_p_load cmp_p vdd 0 sg13g2_buf_1
XLOAD_N cmp_n_load cmp_n vdd 0 sg13g2_buf_1

* times for the measures in .control
VTIME_PARK time_park 0 {t_park}
VTIME_FIRST time_first 0 {t_first}
VTIME_SECOND time_second 0 {t_second}
VTIME_STOP time_stop 0 {t_stop}
RTIME_PARK time_park 0 1meg
RTIME_FIRST time_first 0 1meg
RTIME_SECOND time_second 0 1meg
RTIME_STOP time_stop 0 1meg

.tran 1n {t_stop} 0 {tmax}
.options method=gear reltol=1e-4
.control
set num_threads=1
save xadc.vcm vref vdd_source xadc.topp xadc.topn xadc.xvcm.gate i(vreference) time_park time_first time_second time_stop
run
rusage traniter tranpoints
let t_park = v(time_park)[0]
let t_first = v(time_first)[0]
let t_second = v(time_second)[0]
let t_recovered = v(time_stop)[0] - 2n
let t_reset_end = t_park - 100n
let t_average = t_park - 500n
let t_gate = t_first - 10n

* start-up from the end of the ramp
meas tran vcm_reset_end FIND v(xadc.vcm) AT=$&t_reset_end
let lower = vcm_reset_end - 0.02
let p63 = vcm_reset_end * 0.632
let p86 = vcm_reset_end * 0.865
meas tran reach_t WHEN v(xadc.vcm)=$&lower RISE=1
meas tran t63 WHEN v(xadc.vcm)=$&p63 RISE=1
meas tran t86 WHEN v(xadc.vcm)=$&p86 RISE=1
meas tran vref_reset_end FIND v(vref) AT=$&t_reset_end
meas tran vref_current AVG i(vreference) FROM=$&t_average TO=$&t_reset_end
let vcm_v = vcm_reset_end
let vcm_ratio = vcm_reset_end / vref_reset_end
let vcm_tau_us = (t86 - t63) * 1e6
let vcm_20mv_us = (reach_t - 1u) * 1e6
let reference_power_uw = -vref_current * vref_reset_end * 1e6

* first conversion after reset, both plates at the sampling instant
meas tran first_vcm FIND v(xadc.vcm) AT=$&t_first
meas tran first_vcm_low MIN v(xadc.vcm) FROM=$&t_park TO=$&t_first
meas tran first_gate FIND v(xadc.xvcm.gate) AT=$&t_gate
meas tran first_top_p FIND v(xadc.topp) AT=$&t_first
meas tran first_top_n FIND v(xadc.topn) AT=$&t_first
let first_dip_mv = (vcm_reset_end - first_vcm_low) * 1e3
let first_sampling_error_mv = (vcm_reset_end - first_vcm) * 1e3
let first_reset_drive_v = first_gate - first_vcm
let first_top_p_mv = (first_top_p - first_vcm) * 1e3
let first_top_n_mv = (first_top_n - first_vcm) * 1e3

* second conversion
meas tran second_vcm FIND v(xadc.vcm) AT=$&t_second
meas tran second_gate FIND v(xadc.xvcm.gate) AT=$&t_second
meas tran second_top_p FIND v(xadc.topp) AT=$&t_second
meas tran second_top_n FIND v(xadc.topn) AT=$&t_second
let second_sampling_error_mv = (vcm_reset_end - second_vcm) * 1e3
let second_top_p_mv = (second_top_p - second_vcm) * 1e3
let second_top_n_mv = (second_top_n - second_vcm) * 1e3
meas tran recovered FIND v(xadc.vcm) AT=$&t_recovered
let recovery_error_mv = (vcm_reset_end - recovered) * 1e3
print vcm_v vcm_ratio vcm_tau_us vcm_20mv_us reference_power_uw
print first_dip_mv first_sampling_error_mv first_reset_drive_v first_top_p_mv first_top_n_mv
print second_sampling_error_mv second_top_p_mv second_top_n_mv recovery_error_mv
.endc
.end
