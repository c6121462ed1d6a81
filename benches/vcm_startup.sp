vcm_startup: vcm from zero with ramped supplies, then the first two fast conversions

* supplies ramp to their levels in 1 us and stay in reset until 20 us
VSUPPLY supply 0 PWL(0 0 1u {vdd})
RSUPPLY supply vdd 1
VREFSOURCE refsource 0 PWL(0 0 1u {vref})
RREF refsource vref 10
VINPSOURCE inpsource 0 {vicm-0.5}
RINP inpsource vinp 100
VINNSOURCE innsource 0 {vicm+0.5}
RINN innsource vinn 100

* reset is the park state; conversions start at 20 us and 21 us
VSAMPLE samplein 0 PULSE(0 {vdd} 20.06225u 0.5n 0.5n 124.5n 1000n)
VRESET resetin 0 PWL(0 0 20.00000u 0 20.00050u {vdd} 20.21850u {vdd} 20.21900u 0 21.00025u 0 21.00075u {vdd} 21.21850u {vdd} 21.21900u 0)
VENABLE enablein 0 PWL(0 0 1u {vdd} 20.03100u {vdd} 20.03150u 0 20.18725u 0 20.18775u {vdd} 21.03100u {vdd} 21.03150u 0
+ 21.18725u 0 21.18775u {vdd})
VADATA adatain 0 PWL(0 0 1u {vdd} 20.18725u {vdd} 20.18775u 0 21.00025u 0 21.00075u {vdd} 21.18725u {vdd} 21.18775u 0)
XBUFSAMPLE sample samplein vdd 0 sg13g2_buf_2
XBUFRESET rst_top resetin vdd 0 sg13g2_buf_2
XBUFENABLE enable enablein vdd 0 sg13g2_buf_2
XBUFADATA adata adatain vdd 0 sg13g2_buf_2
XBUFBDATA bdata vdd vdd 0 sg13g2_buf_2

XSWITCHP vinp sample pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 vdd 0 bootstrap_switch
XDRIVERP adata adata adata adata adata adata adata adata adata bdata bdata bdata bdata bdata bdata bdata bdata bdata enable
+ pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 vref vdd 0 cdac_driver
XDACP topp pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 0 cdac_half
XSWITCHN vinn sample na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 vdd 0 bootstrap_switch
XDRIVERN adata adata adata adata adata adata adata adata adata bdata bdata bdata bdata bdata bdata bdata bdata bdata enable
+ na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 vref vdd 0 cdac_driver
XDACN topn na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 0 cdac_half
XRESET vref rst_top topp topn vcm vdd 0 vcm_reset

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vcm) v(vref) v(supply) v(rst_top) v(topp) v(topn) v(xreset.gate) i(vrefsource)
tran 1n 22.2u 0 2n

* start-up from the end of the ramp
meas tran vcm_reset_end FIND v(vcm) AT=19.9u
let upper = vcm_reset_end + 0.02
let lower = vcm_reset_end - 0.02
let p63 = vcm_reset_end*0.632
let p86 = vcm_reset_end*0.865
meas tran reach_t WHEN v(vcm)=$&lower RISE=1
meas tran t63 WHEN v(vcm)=$&p63 RISE=1
meas tran t86 WHEN v(vcm)=$&p86 RISE=1
meas tran vref_reset_end FIND v(vref) AT=19.9u
meas tran vref_current AVG i(vrefsource) FROM=19.5u TO=19.9u
let vcm_v = vcm_reset_end
let vcm_ratio = vcm_reset_end/vref_reset_end
let vcm_tau_us = (t86 - t63)*1e6
let vcm_20mv_us = (reach_t - 1u)*1e6
let reference_power_uw = -vref_current*vref_reset_end*1e6

* first conversion after reset: sampling at 20.21875 us
meas tran first_sampling_vcm FIND v(vcm) AT=20.2185u
meas tran first_dip_low MIN v(vcm) FROM=20.0u TO=20.2185u
meas tran first_gate FIND v(xreset.gate) AT=20.2u
let first_dip_mv = (vcm_reset_end - first_dip_low)*1e3
let first_sampling_error_mv = (vcm_reset_end - first_sampling_vcm)*1e3
let first_reset_drive_v = first_gate - first_sampling_vcm
meas tran first_top_p FIND v(topp) AT=20.2185u
meas tran first_top_n FIND v(topn) AT=20.2185u
let first_top_error_mv = (first_top_p - first_sampling_vcm)*1e3

* second conversion: park returns the charge, so only a residue is left
meas tran second_sampling_vcm FIND v(vcm) AT=21.2185u
meas tran second_high MAX v(vcm) FROM=21.0u TO=21.2185u
meas tran second_low MIN v(vcm) FROM=21.0u TO=21.2185u
meas tran second_gate FIND v(xreset.gate) AT=21.2u
meas tran second_top_p FIND v(topp) AT=21.2185u
let second_bump_mv = (second_high - vcm_reset_end)*1e3
let second_dip_mv = (vcm_reset_end - second_low)*1e3
let second_sampling_error_mv = (vcm_reset_end - second_sampling_vcm)*1e3
let second_reset_drive_v = second_gate - second_sampling_vcm
let second_top_error_mv = (second_top_p - second_sampling_vcm)*1e3
meas tran recovered FIND v(vcm) AT=22.2u
let recovery_error_mv = (vcm_reset_end - recovered)*1e3
print vcm_v vcm_ratio vcm_tau_us vcm_20mv_us reference_power_uw
print first_dip_mv first_sampling_error_mv first_reset_drive_v first_top_error_mv
print second_bump_mv second_dip_mv second_sampling_error_mv second_reset_drive_v second_top_error_mv recovery_error_mv
.endc
.end
