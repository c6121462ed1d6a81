* two fingers of one device, drawn in opposite directions, a narrower finger, a dummy and a capacitor
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=3u w=1.2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.1p pd=2u as=0.6p ps=6u w=1.2u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=9p ps=90u w=0.5u l=0.25u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1.2u l=0.3u pre_layout=0
X4 A VSS cap_cmim w=4u l=4u
X5 A G B VSS sg13_lv_nmos ad=0.05p pd=1u as=0.05p ps=1u w=0.15u l=0.13u pre_layout=0
Cw0 A B 1.5e-15
.ends pair
