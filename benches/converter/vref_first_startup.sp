vref_first_startup: reference current with VREF up 3 us before VDD, reset held
.param period=62.5n t_park=10u
.param t_vdd=3u t_vdd_ramp=3u
.include ../../circuits/sar_adc.spice
.include ../controller/controller_timing.inc
.include vref_first_drive.inc

.param t_stop={t_vdd + t_vdd_ramp + 1u}

* vref ramps in 1 us from time 0, vdd stays at 0 V until t_vdd and then ramps over t_vdd_ramp
VSUPPLY vdd_source 0 PWL(0 0 {t_vdd} 0 {t_vdd + t_vdd_ramp} {vdd})
RSUPPLY vdd_source vdd 1
VREFERENCE vref_source 0 PWL(0 0 1u {vref})
RREFERENCE vref_source vref 10

* clock held low; it draws nothing from vref
VCLOCK clock_source 0 0
XCLOCK clk clock_source vdd 0 sg13g2_buf_4
VFAST fast_in 0 {vdd}
XBUF_FAST fast fast_in vdd 0 sg13g2_buf_1

* input at mid-scale, present from time 0
VINP vinp_source 0 {vicm}
RINP vinp_source vinp 100
VINN vinn_source 0 {vicm}
RINN vinn_source vinn 100

XADC vinp vinn vref vdd vdd 0 clk sample rst_top drv_en fast pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 cmp_p cmp_n sar_adc
XLOAD_P cmp_p_load cmp_p vdd 0 sg13g2_buf_1
XLOAD_N cmp_n_load cmp_n vdd 0 sg13g2_buf_1

* times for the measures in .control
VTIME_OFF time_off 0 {t_vdd - 0.1u}
VTIME_ON time_on 0 {t_stop - 0.1u}
RTIME_OFF time_off 0 1meg
RTIME_ON time_on 0 1meg

.tran 2n {t_stop} 0 5n uic
.options method=gear reltol=1e-4
.control
set num_threads=1
save vref vdd vref_source vdd_source i(vreference) i(vsupply) time_off time_on
run
rusage traniter tranpoints
let t_off = v(time_off)[0]
let t_on = v(time_on)[0]

* current out of the reference, and into the vdd source, which the driver wells carry
let reference_ma = -1e3 * i(vreference)
let well_ma = 1e3 * i(vsupply)
let ahead = v(vref) - v(vdd)
meas tran reference_vdd_off_ma find reference_ma at=$&t_off
meas tran well_vdd_off_ma find well_ma at=$&t_off
meas tran vref_vdd_off find v(vref) at=$&t_off
meas tran reference_peak_ma max reference_ma
meas tran rule_t when ahead=0.3 fall=last
meas tran reference_at_rule_ma find reference_ma at=$&rule_t
meas tran well_at_rule_ma find well_ma at=$&rule_t
meas tran reference_on_ma find reference_ma at=$&t_on
let reference_powered_ua = reference_on_ma * 1e3
print reference_vdd_off_ma well_vdd_off_ma vref_vdd_off reference_peak_ma reference_at_rule_ma well_at_rule_ma reference_powered_ua
.endc
.end
