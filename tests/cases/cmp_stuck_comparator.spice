* a comparator whose decision never changes: OUTP held low, OUTN held high
.subckt comparator INP INN CLK FAST OUTP OUTN VDD VSS
XLOW OUTP VDD VSS VSS sg13_lv_nmos w=1u l=0.13u
XHIGH OUTN VSS VDD VDD sg13_lv_pmos w=1u l=0.13u
XGATEP VSS INP VSS VSS sg13_lv_nmos w=6u l=1.2u
XGATEN VSS INN VSS VSS sg13_lv_nmos w=6u l=1.2u
.ends comparator
