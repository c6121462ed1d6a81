.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=3u w=1.2u l=0.13u pre_layout=0
+ m=4
.ends pair
