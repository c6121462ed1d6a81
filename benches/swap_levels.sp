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
VEN en_in 0 PWL(0 0 20n 0 20.5n {vdd})
VRESET reset_in 0 PWL(0 {vdd} 300n {vdd} 300.5n 0)
VAHIGH ahigh_in 0 PWL(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0 700n 0 700.5n {vdd})
VALOW alow_in 0 PWL(0 0 200n 0 200.5n {vdd} 350n {vdd} 350.5n 0 550n 0 550.5n {vdd} 600n {vdd} 600.5n 0 700n 0 700.5n {vdd})
VBHIGH bhigh_in 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 650n {vdd} 650.5n 0)
VBLOW blow_in 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 450n {vdd} 450.5n 0 500n 0 500.5n {vdd} 650n {vdd} 650.5n 0)
XBUFEN en en_in vdd 0 sg13g2_buf_2
XBUFRESET reset reset_in vdd 0 sg13g2_buf_1
XINVRESET reset_n reset_in vdd 0 sg13g2_inv_1
XBUFAHIGH ahigh ahigh_in vdd 0 sg13g2_buf_2
XBUFALOW alow alow_in vdd 0 sg13g2_buf_1
XBUFBHIGH bhigh bhigh_in vdd 0 sg13g2_buf_2
XBUFBLOW blow blow_in vdd 0 sg13g2_buf_1

* top-plate reset, the ammeter takes the held-top charge
VAMMETER vcm vcmswitch 0
XRESETN top reset vcmswitch 0 sg13_lv_nmos w=1u l=0.13u
XRESETP top reset_n vcmswitch vdd sg13_lv_pmos w=2u l=0.13u

XDRIVER ahigh ahigh ahigh ahigh ahigh ahigh ahigh ahigh alow bhigh bhigh bhigh bhigh bhigh bhigh bhigh bhigh blow en
+ a8 a7 a6 a5 a4 a3 a2 a1 a0 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd 0 cdac_driver
XHALF top a8 a7 a6 a5 a4 a3 a2 a1 a0 b8 b7 b6 b5 b4 b3 b2 b1 b0 0 cdac_half

.control
set num_threads=1
save v(top) v(a8) v(b8) i(vammeter)
tran 0.1n 745n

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
print sum_a_ff sum_b_ff sum_diff_units msb_delta_signed_lsb msb_delta_lsb
.endc
.end
