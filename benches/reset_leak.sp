reset_leak: droop of released top plates over a 13-cycle slow-mode hold (8.1 us)

.param pstart=1.0 pend=0.375 nstart=0.0 nend=0.417

* supplies and sources
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 1
VREFSOURCE refsource 0 {vref}
RREF refsource vref 10

* reset released at 100 ns, then every bottom plate of a half steps to put its top plate at the test level
VRESET resetin 0 PWL(0 {vdd} 99.75n {vdd} 100.25n 0)
XBUFRESET rst_top resetin vdd 0 sg13g2_buf_2
VBOTTOMP bottomsourcep 0 PWL(0 {pstart} 150n {pstart} 160n {pend})
RBOTTOMP bottomsourcep bottomp 1k
VBOTTOMN bottomsourcen 0 PWL(0 {nstart} 150n {nstart} 160n {nend})
RBOTTOMN bottomsourcen bottomn 1k

XDACP topp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp bottomp 0 cdac_half
XDACN topn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn bottomn 0 cdac_half
XRESET vref rst_top topp topn vcm vdd 0 vcm_reset

.options method=gear reltol=1e-5
.control
set num_threads=1
save v(topp) v(topn)

* plates at 0.15 v and 1.15 v
tran 1n 8.3u 0 2n
meas tran p_start FIND v(topp) AT=200n
meas tran p_end FIND v(topp) AT=8.3u
meas tran n_start FIND v(topn) AT=200n
meas tran n_end FIND v(topn) AT=8.3u
let plate_low_v = p_start
let plate_high_v = n_start
let droop_low_mv = (p_end - p_start)*1e3
let droop_high_mv = (n_end - n_start)*1e3
set low_plate = $&plate_low_v
set high_plate = $&plate_high_v
set low_droop = $&droop_low_mv
set high_droop = $&droop_high_mv

* both plates at 0.65 v
alterparam pstart=0.5
alterparam pend=0.396
alterparam nstart=0.5
alterparam nend=0.396
reset
tran 1n 8.3u 0 2n
meas tran m_start FIND v(topp) AT=200n
meas tran m_end FIND v(topp) AT=8.3u
let plate_middle_v = m_start
let droop_middle_mv = (m_end - m_start)*1e3
let plate_low_v = $low_plate
let plate_high_v = $high_plate
let droop_low_mv = $low_droop
let droop_high_mv = $high_droop

let droop_low_lsb = abs(droop_low_mv)/1.953125
let droop_middle_lsb = abs(droop_middle_mv)/1.953125
let droop_high_lsb = abs(droop_high_mv)/1.953125
let droop_worst_lsb = droop_low_lsb
if droop_middle_lsb > droop_worst_lsb
  let droop_worst_lsb = droop_middle_lsb
end
if droop_high_lsb > droop_worst_lsb
  let droop_worst_lsb = droop_high_lsb
end
print plate_low_v plate_middle_v plate_high_v droop_low_mv droop_middle_mv droop_high_mv
print droop_low_lsb droop_middle_lsb droop_high_lsb droop_worst_lsb
.endc
.end
