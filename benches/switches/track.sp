track: settling of the sampling switches from the vref park level, fast mode
.param period=62.5n t_park={2 * period} rsource=100
.include ../controller/controller_timing.inc
.include track_drive.inc

.param t_stop={t_park + edge_next_park * period}

* supplies and sources
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 1
VSWITCHSUPPLY switchsupply 0 {vdd}
RSWITCHSUPPLY switchsupply vddswitch 1
VREFSOURCE refsource 0 {vref}
RREF refsource vref 10
VINPSOURCE inpsource 0 {vicm-0.5}
RINP inpsource vinp {rsource}
VINNSOURCE innsource 0 {vicm+0.5}
RINN innsource vinn {rsource}

* positive half
XSWITCHP vinp sample plate_pa8 plate_pa7 plate_pa6 plate_pa5 plate_pa4 plate_pa3 plate_pa2 plate_pa1 plate_pa0
+ plate_pb8 plate_pb7 plate_pb6 plate_pb5 plate_pb4 plate_pb3 plate_pb2 plate_pb1 plate_pb0 vddswitch 0 bootstrap_switch
XDRIVERP pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 drv_en
+ plate_pa8 plate_pa7 plate_pa6 plate_pa5 plate_pa4 plate_pa3 plate_pa2 plate_pa1 plate_pa0
+ plate_pb8 plate_pb7 plate_pb6 plate_pb5 plate_pb4 plate_pb3 plate_pb2 plate_pb1 plate_pb0 vref vdd 0 cdac_driver
XDACP topp plate_pa8 plate_pa7 plate_pa6 plate_pa5 plate_pa4 plate_pa3 plate_pa2 plate_pa1 plate_pa0
+ plate_pb8 plate_pb7 plate_pb6 plate_pb5 plate_pb4 plate_pb3 plate_pb2 plate_pb1 plate_pb0 0 cdac_half

* negative half
XSWITCHN vinn sample plate_na8 plate_na7 plate_na6 plate_na5 plate_na4 plate_na3 plate_na2 plate_na1 plate_na0
+ plate_nb8 plate_nb7 plate_nb6 plate_nb5 plate_nb4 plate_nb3 plate_nb2 plate_nb1 plate_nb0 vddswitch 0 bootstrap_switch
XDRIVERN na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 drv_en
+ plate_na8 plate_na7 plate_na6 plate_na5 plate_na4 plate_na3 plate_na2 plate_na1 plate_na0
+ plate_nb8 plate_nb7 plate_nb6 plate_nb5 plate_nb4 plate_nb3 plate_nb2 plate_nb1 plate_nb0 vref vdd 0 cdac_driver
XDACN topn plate_na8 plate_na7 plate_na6 plate_na5 plate_na4 plate_na3 plate_na2 plate_na1 plate_na0
+ plate_nb8 plate_nb7 plate_nb6 plate_nb5 plate_nb4 plate_nb3 plate_nb2 plate_nb1 plate_nb0 0 cdac_half

* top-plate reset
XRESET vref rst_top topp topn vcm vdd 0 vcm_reset

* the top plates float in reset, so they start from the level of a conversion
.ic v(topp)=0.75 v(topn)=0.75

* times for the measures in .control
VTIME_PARK time_park 0 {t_park}
VTIME_STOP time_stop 0 {t_stop}
RTIME_PARK time_park 0 1meg
RTIME_STOP time_stop 0 1meg

.tran 0.1n {t_stop} 0 0.5n
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(supply) v(inpsource) v(innsource) v(sample) v(rst_top) v(plate_pa8) v(plate_pb0) v(plate_na8) v(plate_nb0)
+ v(topp) v(topn) v(vcm) v(xswitchp.gate) v(vinp) i(vswitchsupply) time_park time_stop
run
rusage traniter tranpoints
let t_park = v(time_park)[0]
let t_stop = v(time_stop)[0]

let half = v(supply)[0]/2
meas tran track_start WHEN v(sample)=$&half RISE=1
meas tran sampling WHEN v(rst_top)=$&half FALL=1
meas tran hold_start WHEN v(sample)=$&half FALL=1

* sampled value: bottom plate less top plate, each half, against the ideal source
let inp = v(inpsource)
let inn = v(innsource)
let sampled_a8 = (v(plate_pa8)-v(topp)) - (v(plate_na8)-v(topn))
let sampled_b0 = (v(plate_pb0)-v(topp)) - (v(plate_nb0)-v(topn))
let ideal_vec = inp - inn
let error_a8 = abs(sampled_a8 - ideal_vec)
let error_b0 = abs(sampled_b0 - ideal_vec)
let plate_a8 = abs(v(plate_pa8) - inp)
let plate_b0 = abs(v(plate_pb0) - inp)

meas tran error_a8_v FIND error_a8 AT=$&sampling
meas tran error_b0_v FIND error_b0 AT=$&sampling
meas tran plate_a8_v FIND plate_a8 AT=$&sampling
meas tran plate_b0_v FIND plate_b0 AT=$&sampling
* settling within the track window only; the plates move again in hold
let window = (time gt track_start) * (time lt sampling)
let windowed_a8 = error_a8*window
let windowed_b0 = error_b0*window
meas tran settle_a8_t WHEN windowed_a8=0.5m FALL=LAST
meas tran settle_b0_t WHEN windowed_b0=0.5m FALL=LAST

let t10 = track_start + 10n
let t20 = track_start + 20n
let t40 = track_start + 40n
let t60 = track_start + 60n
let t80 = track_start + 80n
meas tran e10 FIND error_a8 AT=$&t10
meas tran e20 FIND error_a8 AT=$&t20
meas tran e40 FIND error_a8 AT=$&t40
meas tran e60 FIND error_a8 AT=$&t60
meas tran e80 FIND error_a8 AT=$&t80
meas tran f10 FIND error_b0 AT=$&t10
meas tran f20 FIND error_b0 AT=$&t20
meas tran f40 FIND error_b0 AT=$&t40

* booster: gate in track and turn-off
let gate_over = v(xswitchp.gate) - v(vinp)
let tmid = track_start + 60n
meas tran gate_drive FIND gate_over AT=$&tmid
let tenth = v(supply)[0]/10
meas tran gate_off_t WHEN v(xswitchp.gate)=$&tenth FALL=LAST
meas tran gate_peak MAX v(xswitchp.gate)
meas tran switch_current AVG i(vswitchsupply) FROM=$&t_park TO=$&t_stop

let track_window_ns = (sampling - track_start)*1e9
let a8_error_mv = error_a8_v*1e3
let b0_error_mv = error_b0_v*1e3
let a8_error_lsb = error_a8_v/1.953125m
let b0_error_lsb = error_b0_v/1.953125m
let a8_plate_error_mv = plate_a8_v*1e3
let b0_plate_error_mv = plate_b0_v*1e3
let a8_settle_ns = (settle_a8_t - track_start)*1e9
let b0_settle_ns = (settle_b0_t - track_start)*1e9
let a8_error_10ns_mv = e10*1e3
let a8_error_20ns_mv = e20*1e3
let a8_error_40ns_mv = e40*1e3
let a8_error_60ns_mv = e60*1e3
let a8_error_80ns_mv = e80*1e3
let b0_error_10ns_mv = f10*1e3
let b0_error_20ns_mv = f20*1e3
let b0_error_40ns_mv = f40*1e3
let gate_drive_v = gate_drive
let gate_peak_v = gate_peak
let gate_off_ns = (gate_off_t - hold_start)*1e9
let switch_power_uw = -switch_current*v(supply)[0]*1e6/2
print track_window_ns a8_error_mv b0_error_mv a8_error_lsb b0_error_lsb a8_plate_error_mv b0_plate_error_mv
print a8_settle_ns b0_settle_ns
print a8_error_10ns_mv a8_error_20ns_mv a8_error_40ns_mv a8_error_60ns_mv a8_error_80ns_mv
print b0_error_10ns_mv b0_error_20ns_mv b0_error_40ns_mv
print gate_drive_v gate_peak_v gate_off_ns switch_power_uw
.endc
.end
