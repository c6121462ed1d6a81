switch stress test netlist without a reset block
.subckt bootstrap_switch VIN SAMPLE A0 VDD VSS
XSWITCH_A0 A0 GATE VIN VSS sg13_lv_nmos w=1u l=0.13u
.ends bootstrap_switch
XS vin sample plate vdd 0 bootstrap_switch
.end
