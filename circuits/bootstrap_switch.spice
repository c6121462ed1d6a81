.subckt bootstrap_switch VIN SAMPLE A8 A7 A6 A5 A4 A3 A2 A1 A0 B8 B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS

* hold phase
XHOLDP HOLD SAMPLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHOLDN HOLD SAMPLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bootstrap capacitor, charged to vdd while sample is low
XBOOST CAP_TOP CAP_BOTTOM cap_cmim w=22u l=22u
XCHARGE CAP_TOP GATE VDD CAP_TOP sg13_lv_pmos w=0.5u l=0.13u
XGROUND CAP_BOTTOM HOLD VSS VSS sg13_lv_nmos w=3u l=0.13u

* track: capacitor across gate and input
* the assist device holds the capacitor's lower plate near vin until the input device turns on,
* because charge shared into the gate load would otherwise pull it below ground
XCONNECT GATE TOP_GATE CAP_TOP CAP_TOP sg13_lv_pmos w=2u l=0.13u
XINPUT CAP_BOTTOM GATE VIN VSS sg13_lv_nmos w=1u l=0.13u
XASSIST CAP_BOTTOM SAMPLE VIN VSS sg13_lv_nmos w=1u l=0.13u
XKICK TOP_GATE SAMPLE CAP_BOTTOM VSS sg13_lv_nmos w=0.5u l=0.13u
XFOLLOW TOP_GATE GATE CAP_BOTTOM VSS sg13_lv_nmos w=0.5u l=0.13u
XRELEASE TOP_GATE SAMPLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* gate discharge; the cascode keeps vin + vdd off the lower device
XCASCODE GATE VDD DISCHARGE VSS sg13_lv_nmos w=2u l=0.13u
XDISCHARGE DISCHARGE HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRESET DISCHARGE HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* sampling switches, 0.15 um per unit for equal rc
XSWITCH_A8 A8 GATE VIN VSS sg13_lv_nmos w=19.2u l=0.13u ng=16
XSWITCH_A7 A7 GATE VIN VSS sg13_lv_nmos w=9.6u l=0.13u ng=8
XSWITCH_A6 A6 GATE VIN VSS sg13_lv_nmos w=4.8u l=0.13u ng=4
XSWITCH_A5 A5 GATE VIN VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XSWITCH_A4 A4 GATE VIN VSS sg13_lv_nmos w=1.2u l=0.13u
XSWITCH_A3 A3 GATE VIN VSS sg13_lv_nmos w=0.6u l=0.13u
XSWITCH_A2 A2 GATE VIN VSS sg13_lv_nmos w=0.3u l=0.13u
XSWITCH_A1 A1 GATE VIN VSS sg13_lv_nmos w=0.15u l=0.13u
XSWITCH_A0 A0 GATE VIN VSS sg13_lv_nmos w=0.15u l=0.13u
XSWITCH_B8 B8 GATE VIN VSS sg13_lv_nmos w=19.2u l=0.13u ng=16
XSWITCH_B7 B7 GATE VIN VSS sg13_lv_nmos w=9.6u l=0.13u ng=8
XSWITCH_B6 B6 GATE VIN VSS sg13_lv_nmos w=4.8u l=0.13u ng=4
XSWITCH_B5 B5 GATE VIN VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XSWITCH_B4 B4 GATE VIN VSS sg13_lv_nmos w=1.2u l=0.13u
XSWITCH_B3 B3 GATE VIN VSS sg13_lv_nmos w=0.6u l=0.13u
XSWITCH_B2 B2 GATE VIN VSS sg13_lv_nmos w=0.3u l=0.13u
XSWITCH_B1 B1 GATE VIN VSS sg13_lv_nmos w=0.15u l=0.13u
XSWITCH_B0 B0 GATE VIN VSS sg13_lv_nmos w=0.15u l=0.13u
.ends bootstrap_switch
