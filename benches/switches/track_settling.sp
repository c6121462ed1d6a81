track_settling: error of every sampled group at the sampling instant after the vref park, fast mode
.param period=62.5n t_park={2 * period} rsource=100 lsb={2 * vref / 1024}
.include ../controller/controller_timing.inc
.include track_drive.inc

* The load is the array's own netlist with the drivers off and the converter's reset switch on
* the top plates, as in the track bench, because the reset switch carries the whole array's
* charging current. Its units carry no wiring, about 11% below the drawn unit (2.353 against
* 2.637 fF). That lengthens the settling time constant by as much, while the settled error at the
* sampling instant stays some hundred times below the limit.
.include ../../circuits/cdac_half.spice
.include ../../circuits/cdac_driver.spice
.include ../../circuits/vcm_reset.spice

.param t_sampling={t_park + edge_rst_top_fall * period}
.param t_stop={t_park + edge_sample_fall * period}

* supplies and sources
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 1
VSWITCHSUPPLY switchsupply 0 {vdd}
RSWITCHSUPPLY switchsupply vddswitch 1
VREFSOURCE refsource 0 {vref}
RREF refsource vref 10

* full-scale input against plates parked at vref, the largest step a conversion sees
VINPSOURCE inpsource 0 {vicm - 0.5}
RINP inpsource vinp {rsource}
VINNSOURCE innsource 0 {vicm + 0.5}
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

* times and scale for the measures in .control
VTIME_SAMPLING time_sampling 0 {t_sampling}
RTIME_SAMPLING time_sampling 0 1meg
VLSB lsb_value 0 {lsb}
RLSB lsb_value 0 1meg

.tran 0.1n {t_stop} 0 0.5n
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(supply) v(inpsource) v(innsource) v(sample) v(rst_top) v(topp) v(topn) time_sampling lsb_value
+ v(plate_pa8) v(plate_pa7) v(plate_pa6) v(plate_pa5) v(plate_pa4) v(plate_pa3) v(plate_pa2) v(plate_pa1) v(plate_pa0)
+ v(plate_pb8) v(plate_pb7) v(plate_pb6) v(plate_pb5) v(plate_pb4) v(plate_pb3) v(plate_pb2) v(plate_pb1) v(plate_pb0)
+ v(plate_na8) v(plate_na7) v(plate_na6) v(plate_na5) v(plate_na4) v(plate_na3) v(plate_na2) v(plate_na1) v(plate_na0)
+ v(plate_nb8) v(plate_nb7) v(plate_nb6) v(plate_nb5) v(plate_nb4) v(plate_nb3) v(plate_nb2) v(plate_nb1) v(plate_nb0)
run
rusage time traniter tranpoints

* sampling instant: the reset switch opens, and each group's charge is fixed
let half = v(supply)[0] / 2
meas tran track_start WHEN v(sample)=$&half RISE=1
meas tran sampling WHEN v(rst_top)=$&half FALL=1
let lsb = lsb_value[0]

* differential charge of each group against the ideal source, in lsb
let ideal = v(inpsource) - v(innsource)
let worst = 0
foreach group a8 a7 a6 a5 a4 a3 a2 a1 a0 b8 b7 b6 b5 b4 b3 b2 b1 b0
  let error = abs((v(plate_p$group) - v(topp)) - (v(plate_n$group) - v(topn)) - ideal) / lsb
  meas tran error_$group FIND error AT=$&sampling
  let worst = (error_$group gt worst) * error_$group + (error_$group le worst) * worst
end

let track_window_ns = (sampling - track_start) * 1e9
let a8_error_lsb = error_a8
let b0_error_lsb = error_b0
let settle_error_lsb = worst
print track_window_ns a8_error_lsb b0_error_lsb settle_error_lsb
.endc
.end
