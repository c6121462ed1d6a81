.subckt vcm_reset VREF RST_TOP TOPP TOPN VCM VDD VSS

* divider, 0.75 vref from four 25k rppd meanders, 10 uw for a 0.7 us time constant
XUPPER VREF VCM VSS rppd w=0.5u l=9.5u b=4
XLOWER1 VCM LOWER1 VSS rppd w=0.5u l=9.5u b=4
XLOWER2 LOWER1 LOWER2 VSS rppd w=0.5u l=9.5u b=4
XLOWER3 LOWER2 VSS VSS rppd w=0.5u l=9.5u b=4

* decoupling, 36 pf against the 1 pc drawn when tracking starts
XDECOUPLE1 VSS VCM VSS VSS sg13_lv_nmos w=60u l=10u ng=6
XDECOUPLE2 VSS VCM VSS VSS sg13_lv_nmos w=60u l=10u ng=6
XDECOUPLE3 VSS VCM VSS VSS sg13_lv_nmos w=60u l=10u ng=6
XDECOUPLE4 VSS VCM VSS VSS sg13_lv_nmos w=60u l=10u ng=6
XDECOUPLE5 VSS VCM VSS VSS sg13_lv_nmos w=60u l=10u ng=6

* off phase
XOFFP OFF RST_TOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XOFFN OFF RST_TOP VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* gate booster referred to vcm, charged from vref
* A plate falls up to 0.86 V below vcm within a nanosecond at track start, faster than the switch can
* hold it, so the gate may stand no more than about 0.8 V above vcm. A vdd-charged booster gave 1.9 V
* gate to plate at fast_hot; vref sets the boost at every supply.
XBOOST CAP_TOP CAP_BOTTOM cap_cmim w=7u l=7u $ boost 0.71 to 0.77 V at fast_hot, 0.83 V at slow_cold
XCHARGE CAP_TOP GATE VREF CAP_TOP sg13_lv_pmos w=0.3u l=0.13u
XGROUND CAP_BOTTOM OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCONNECT GATE TOP_GATE CAP_TOP CAP_TOP sg13_lv_pmos w=0.5u l=0.13u
XINPUT CAP_BOTTOM GATE VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XASSIST CAP_BOTTOM RST_TOP VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XKICK TOP_GATE RST_TOP CAP_BOTTOM VSS sg13_lv_nmos w=0.3u l=0.13u
XFOLLOW TOP_GATE GATE CAP_BOTTOM VSS sg13_lv_nmos w=0.3u l=0.13u
XRELEASE TOP_GATE RST_TOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCASCODE GATE VDD DISCHARGE VSS sg13_lv_nmos w=0.5u l=0.13u
XDISCHARGE DISCHARGE OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPRESET DISCHARGE OFF VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* reset switches, stacked: one device leaks 3x more at fast_hot with a plate at 0.15 v
XRESETP1 TOPP GATE MIDDLEP VSS sg13_lv_nmos w=1.6u l=0.13u $ 4 kohm stack at slow_cold with the low boost
XRESETP2 MIDDLEP GATE VCM VSS sg13_lv_nmos w=1.6u l=0.13u
XRESETN1 TOPN GATE MIDDLEN VSS sg13_lv_nmos w=1.6u l=0.13u
XRESETN2 MIDDLEN GATE VCM VSS sg13_lv_nmos w=1.6u l=0.13u
.ends vcm_reset
