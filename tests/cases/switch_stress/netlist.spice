switch stress test netlist
.subckt bootstrap_switch VIN SAMPLE A0 VDD VSS
XSWITCH_A0 A0 GATE VIN VSS sg13_lv_nmos w=1u l=0.13u
XCHARGE CAP_TOP GATE VDD CAP_TOP sg13_lv_pmos w=0.5u l=0.13u
.ends bootstrap_switch

.subckt vcm_reset RST_TOP TOP VCM VSS
XRESET1 TOP GATE VCM VSS sg13_lv_nmos w=0.6u l=0.13u
XKICK GATE RST_TOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends vcm_reset

.subckt front VIN SAMPLE RST_TOP VCM VDD VSS
XS VIN SAMPLE PLATE VDD VSS bootstrap_switch
XR RST_TOP TOP VCM VSS vcm_reset
.ends front

XDUT vin sample rst_top vcm vdd 0 front
.control
* a card here is no part of the netlist
XIGNORED a b c d sg13_lv_nmos
.endc
.end
