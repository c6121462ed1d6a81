swap_levels: bank sums and mid-scale transition in both roles, one dac half
* a hundredth of a unit is 19 uV on 0.49 V top steps, so the default tolerance is too coarse
.options reltol=1e-5

* supplies and reference
VDD vdd 0 {vdd}
VREFSOURCE vrefsource 0 {vref}
RREF vrefsource vref 10
VCMSOURCE vcmsource 0 {0.75*vref}
RVCM vcmsource vcm 100

* controls, real edges into kit buffers
* bank b falls before bank a rises so that the floating top stays within 0.26 to 0.75 V
* after 760 ns each group of bank a steps down and up alone, then bank a falls and bank b rises as a whole,
* and each group of bank b steps down and up alone over the same span of the top
VEN en_in 0 PWL(0 0 20n 0 20.5n {vdd})
VRESET reset_in 0 PWL(0 {vdd} 300n {vdd} 300.5n 0)
VA8 a8_in 0 PWL(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0 700n 0 700.5n {vdd}
+ 760n {vdd} 760.5n 0 800n 0 800.5n {vdd} 1485n {vdd} 1485.5n 0)
VA7 a7_in 0 PWL(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0 700n 0 700.5n {vdd}
+ 840n {vdd} 840.5n 0 880n 0 880.5n {vdd} 1485n {vdd} 1485.5n 0)
VA6 a6_in 0 PWL(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0 700n 0 700.5n {vdd}
+ 920n {vdd} 920.5n 0 960n 0 960.5n {vdd} 1485n {vdd} 1485.5n 0)
VA5 a5_in 0 PWL(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0 700n 0 700.5n {vdd}
+ 1000n {vdd} 1000.5n 0 1040n 0 1040.5n {vdd} 1485n {vdd} 1485.5n 0)
VA4 a4_in 0 PWL(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0 700n 0 700.5n {vdd}
+ 1080n {vdd} 1080.5n 0 1120n 0 1120.5n {vdd} 1485n {vdd} 1485.5n 0)
VA3 a3_in 0 PWL(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0 700n 0 700.5n {vdd}
+ 1160n {vdd} 1160.5n 0 1200n 0 1200.5n {vdd} 1485n {vdd} 1485.5n 0)
VA2 a2_in 0 PWL(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0 700n 0 700.5n {vdd}
+ 1240n {vdd} 1240.5n 0 1280n 0 1280.5n {vdd} 1485n {vdd} 1485.5n 0)
VA1 a1_in 0 PWL(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0 700n 0 700.5n {vdd}
+ 1320n {vdd} 1320.5n 0 1360n 0 1360.5n {vdd} 1485n {vdd} 1485.5n 0)
VA0 a0_in 0 PWL(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0 550n 0 550.5n {vdd} 600n {vdd} 600.5n 0 700n 0 700.5n {vdd}
+ 1400n {vdd} 1400.5n 0 1440n 0 1440.5n {vdd} 1485n {vdd} 1485.5n 0)
VB8 b8_in 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 650n {vdd} 650.5n 0
+ 1495n 0 1495.5n {vdd} 1520n {vdd} 1520.5n 0 1560n 0 1560.5n {vdd})
VB7 b7_in 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 650n {vdd} 650.5n 0
+ 1495n 0 1495.5n {vdd} 1600n {vdd} 1600.5n 0 1640n 0 1640.5n {vdd})
VB6 b6_in 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 650n {vdd} 650.5n 0
+ 1495n 0 1495.5n {vdd} 1680n {vdd} 1680.5n 0 1720n 0 1720.5n {vdd})
VB5 b5_in 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 650n {vdd} 650.5n 0
+ 1495n 0 1495.5n {vdd} 1760n {vdd} 1760.5n 0 1800n 0 1800.5n {vdd})
VB4 b4_in 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 650n {vdd} 650.5n 0
+ 1495n 0 1495.5n {vdd} 1840n {vdd} 1840.5n 0 1880n 0 1880.5n {vdd})
VB3 b3_in 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 650n {vdd} 650.5n 0
+ 1495n 0 1495.5n {vdd} 1920n {vdd} 1920.5n 0 1960n 0 1960.5n {vdd})
VB2 b2_in 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 650n {vdd} 650.5n 0
+ 1495n 0 1495.5n {vdd} 2000n {vdd} 2000.5n 0 2040n 0 2040.5n {vdd})
VB1 b1_in 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 650n {vdd} 650.5n 0
+ 1495n 0 1495.5n {vdd} 2080n {vdd} 2080.5n 0 2120n 0 2120.5n {vdd})
VB0 b0_in 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 450n {vdd} 450.5n 0 500n 0 500.5n {vdd} 650n {vdd} 650.5n 0
+ 1495n 0 1495.5n {vdd} 2160n {vdd} 2160.5n 0 2200n 0 2200.5n {vdd})
XBUFEN en en_in vdd 0 sg13g2_buf_2
XBUFRESET reset reset_in vdd 0 sg13g2_buf_1
XINVRESET reset_n reset_in vdd 0 sg13g2_inv_1
XBUFA8 ad8 a8_in vdd 0 sg13g2_buf_1
XBUFA7 ad7 a7_in vdd 0 sg13g2_buf_1
XBUFA6 ad6 a6_in vdd 0 sg13g2_buf_1
XBUFA5 ad5 a5_in vdd 0 sg13g2_buf_1
XBUFA4 ad4 a4_in vdd 0 sg13g2_buf_1
XBUFA3 ad3 a3_in vdd 0 sg13g2_buf_1
XBUFA2 ad2 a2_in vdd 0 sg13g2_buf_1
XBUFA1 ad1 a1_in vdd 0 sg13g2_buf_1
XBUFA0 ad0 a0_in vdd 0 sg13g2_buf_1
XBUFB8 bd8 b8_in vdd 0 sg13g2_buf_1
XBUFB7 bd7 b7_in vdd 0 sg13g2_buf_1
XBUFB6 bd6 b6_in vdd 0 sg13g2_buf_1
XBUFB5 bd5 b5_in vdd 0 sg13g2_buf_1
XBUFB4 bd4 b4_in vdd 0 sg13g2_buf_1
XBUFB3 bd3 b3_in vdd 0 sg13g2_buf_1
XBUFB2 bd2 b2_in vdd 0 sg13g2_buf_1
XBUFB1 bd1 b1_in vdd 0 sg13g2_buf_1
XBUFB0 bd0 b0_in vdd 0 sg13g2_buf_1

* top-plate reset, the ammeter takes the held-top charge
VAMMETER vcm vcmswitch 0
XRESETN top reset vcmswitch 0 sg13_lv_nmos w=1u l=0.13u
XRESETP top reset_n vcmswitch vdd sg13_lv_pmos w=2u l=0.13u

XDRIVER ad8 ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0 bd8 bd7 bd6 bd5 bd4 bd3 bd2 bd1 bd0 en
+ a8 a7 a6 a5 a4 a3 a2 a1 a0 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd 0 cdac_driver
XHALF top a8 a7 a6 a5 a4 a3 a2 a1 a0 b8 b7 b6 b5 b4 b3 b2 b1 b0 0 cdac_half

.control
set num_threads=1
save v(top) v(a8) v(b8) i(vammeter)
tran 0.1n 2240n

* held top: bank charge over its own swing
meas tran charge_b integ i(vammeter) from=100n to=195n
meas tran charge_a integ i(vammeter) from=200n to=295n
meas tran bank_b_high find v(b8) at=99n
meas tran bank_b_low find v(b8) at=195n
meas tran bank_a_low find v(a8) at=199n
meas tran bank_a_high find v(a8) at=295n
let held_total_ff = 1e15*(charge_a/(bank_a_low-bank_a_high)+charge_b/(bank_b_high-bank_b_low))

* floating top: each step taken down and up over the same span
meas tran top_0 find v(top) at=349n
meas tran top_1 find v(top) at=395n
meas tran top_2 find v(top) at=445n
meas tran top_3 find v(top) at=495n
meas tran top_4 find v(top) at=545n
meas tran top_5 find v(top) at=595n
meas tran top_6 find v(top) at=645n
meas tran top_7 find v(top) at=695n
meas tran top_8 find v(top) at=745n
meas tran top_1b find v(top) at=399n
meas tran top_2b find v(top) at=449n
meas tran top_3b find v(top) at=499n
meas tran top_4b find v(top) at=549n
meas tran top_5b find v(top) at=599n
meas tran top_6b find v(top) at=649n
meas tran top_7b find v(top) at=699n
let step_a = ((top_8-top_7b)-(top_1-top_0))/2
let step_b = ((top_2-top_1b)-(top_7-top_6b))/2
let step_b0 = ((top_4-top_3b)-(top_3-top_2b))/2
let step_a0 = ((top_5-top_4b)-(top_6-top_5b))/2
let unit = (step_a+step_b)/512

* the held charge sets the scale, the floating steps the split
let sum_a_ff = held_total_ff*step_a/(step_a+step_b)
let sum_b_ff = held_total_ff*step_b/(step_a+step_b)
let sum_diff_units = (step_a-step_b)/unit
let msb_delta_signed_lsb = (2*(step_a-step_b)+(step_b0-step_a0))/unit
let msb_delta_lsb = abs(msb_delta_signed_lsb)

* each group alone, with the drift of the held top taken out as for the banks
* bank b starts at 1520 ns, after the banks have changed places
let count = 0
foreach group a8 a7 a6 a5 a4 a3 a2 a1 a0 b8 b7 b6 b5 b4 b3 b2 b1 b0
  let start = 760e-9+80e-9*count+40e-9*(count gt 8)
  let before = start-1e-9
  let between = start+39e-9
  let after = start+79e-9
  meas tran top_{$group}_before find v(top) at=$&before
  meas tran top_{$group}_between find v(top) at=$&between
  meas tran top_{$group}_after find v(top) at=$&after
  let alone_{$group} = ((top_{$group}_after-top_{$group}_between)-(top_{$group}_between-top_{$group}_before))/2
  let count = count+1
end
let pair_8_units = (alone_a8-alone_b8)/unit
let pair_7_units = (alone_a7-alone_b7)/unit
let pair_6_units = (alone_a6-alone_b6)/unit
let pair_5_units = (alone_a5-alone_b5)/unit
let pair_4_units = (alone_a4-alone_b4)/unit
let pair_3_units = (alone_a3-alone_b3)/unit
let pair_2_units = (alone_a2-alone_b2)/unit
let pair_1_units = (alone_a1-alone_b1)/unit
let pair_0_units = (alone_a0-alone_b0)/unit

print sum_a_ff sum_b_ff sum_diff_units msb_delta_signed_lsb msb_delta_lsb
print pair_8_units pair_7_units pair_6_units pair_5_units pair_4_units pair_3_units pair_2_units pair_1_units pair_0_units
.endc
.end
