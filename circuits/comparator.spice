.subckt comparator INP INN CLK FAST OUTP OUTN VDD VSS

* clock and mode inverters
XCLKN CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCLKP CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XSLOWN SLOW FAST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSLOWP SLOW FAST VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* preamplifier input pair, long for matching
XINP INTP INP TAIL VSS sg13_lv_nmos w=6u l=1.2u ng=2
XINN INTN INN TAIL VSS sg13_lv_nmos w=6u l=1.2u ng=2

* tail stops once either latch output has passed its inverter, so the pair never rests in deep triode
* with its gates up to 1.15 V (gate tunnelling there is nanoamperes and would droop the floating top plates)
* two legs in opposite order, so SETN and RSTN see the same load
XSTOPP1 TAIL SETN STOP1 VSS sg13_lv_nmos w=0.5u l=0.13u
XSTOPN1 STOP1 RSTN TAILLOW VSS sg13_lv_nmos w=0.5u l=0.13u
XSTOPN2 TAIL RSTN STOP2 VSS sg13_lv_nmos w=0.5u l=0.13u
XSTOPP2 STOP2 SETN TAILLOW VSS sg13_lv_nmos w=0.5u l=0.13u

* tail, slow part always clocked
XTAILSLOW TAILLOW CLK VSS VSS sg13_lv_nmos w=0.15u l=4u
* tail, fast part
XTAILFAST TAILLOW CLK FASTTAIL VSS sg13_lv_nmos w=0.3u l=3u
XTAILMODE FASTTAIL FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* integration node reset
XRESETP INTP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRESETN INTN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* integration capacitors
XCINTP INTP VSS cap_cmim w=4u l=4u
XCINTN INTN VSS cap_cmim w=4u l=4u
* slow mode extra integration capacitors, switched at their ground side
XCSLOWP INTP SLOWCAPP cap_cmim w=6u l=6u
XCSLOWN INTN SLOWCAPN cap_cmim w=6u l=6u
XSWSLOWP SLOWCAPP SLOW VSS VSS sg13_lv_nmos w=1u l=0.13u
XSWSLOWN SLOWCAPN SLOW VSS VSS sg13_lv_nmos w=1u l=0.13u

* strongarm latch, pmos input, fires as the integration nodes fall
XLTAIL LTAIL CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u
XLINP XP INTP LTAIL VDD sg13_lv_pmos w=3u l=0.3u
XLINN XN INTN LTAIL VDD sg13_lv_pmos w=3u l=0.3u
XLCPP LATP LATN XP VDD sg13_lv_pmos w=1u l=0.2u
XLCPN LATN LATP XN VDD sg13_lv_pmos w=1u l=0.2u
XLCNP LATP LATN VSS VSS sg13_lv_nmos w=1u l=0.25u
XLCNN LATN LATP VSS VSS sg13_lv_nmos w=1u l=0.25u
XLRXP XP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLRXN XN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLROP LATP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLRON LATN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* latch output inverters, so the sr latch state never loads the latch
XSETN SETN LATP VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XSETP SETN LATP VDD VDD sg13_lv_pmos w=1u l=0.13u
XRSTN RSTN LATN VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XRSTP RSTN LATN VDD VDD sg13_lv_pmos w=1u l=0.13u

* nand sr latch, holds the decision through reset
XSRPP1 OUTP SETN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSRPP2 OUTP OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSRPN1 OUTP SETN SRP1 VSS sg13_lv_nmos w=0.6u l=0.13u
XSRPN2 SRP1 OUTN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XSRNP1 OUTN RSTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSRNP2 OUTN OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSRNN1 OUTN RSTN SRN1 VSS sg13_lv_nmos w=0.6u l=0.13u
XSRNN2 SRN1 OUTP VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends comparator
