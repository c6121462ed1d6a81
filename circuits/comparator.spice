.subckt comparator INP INN CLK FAST OUTP OUTN VDD VSS

* clock and mode inverters
XCLOCKN CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCLOCKP CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XSLOWN SLOW FAST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSLOWP SLOW FAST VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* input pair, 7.2 um2 each for 2.3 mV offset sigma
XINP INTP INP TAIL VSS sg13_lv_nmos w=6u l=1.2u ng=2
XINN INTN INN TAIL VSS sg13_lv_nmos w=6u l=1.2u ng=2

* tail, slow mode alone, about 25 ns integration at tt
XTAILSLOW TAIL CLK TAILLOW VSS sg13_lv_nmos w=0.15u l=4u
* tail, added in fast mode, about 5 ns integration at tt
XTAILFAST TAIL CLK FASTTAIL VSS sg13_lv_nmos w=0.3u l=3u
XTAILMODE FASTTAIL FAST TAILLOW VSS sg13_lv_nmos w=0.5u l=0.13u

* The tail opens as soon as either latch output has passed its inverter. Left on, the pair rests in deep
* triode with its gates at up to 1.15 V, and gate tunnelling (nanoamperes) droops the floating top plates.
* The stop legs sit below the long tail devices, so the node that their channel charge moves at each clock
* edge is TAIL, loaded by the input pair, and not a node fed only through the stop legs.
* two legs in opposite order, so SETB and RESETB see the same load
* 2 um wide, so the tail's channel charge at the falling clock edge does not pull TAILLOW below ground
XSTOPSET1 TAILLOW SETB STOP1 VSS sg13_lv_nmos w=2u l=0.13u
XSTOPRESET1 STOP1 RESETB VSS VSS sg13_lv_nmos w=2u l=0.13u
XSTOPRESET2 TAILLOW RESETB STOP2 VSS sg13_lv_nmos w=2u l=0.13u
XSTOPSET2 STOP2 SETB VSS VSS sg13_lv_nmos w=2u l=0.13u
* After a decision the stop legs leave TAILLOW to float, and the tail's channel charge pulls it below
* ground as the clock falls. The clear halves that dip and keeps XTAILMODE within its gate voltage.
XTAILCLEAR TAILLOW CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* integration node precharge
XPRECHARGEP INTP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPRECHARGEN INTN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* integration capacitors, 24 fF
XINTEGRATEP INTP VSS cap_cmim w=4u l=4u
XINTEGRATEN INTN VSS cap_cmim w=4u l=4u

* Slow mode adds 54 fF through transmission gates. A switch on the ground side fails: in fast mode its
* floating plate is pulled below ground by the integration swing and turns the switch on, about 1.7 mV of offset sigma in fast mode.
XSLOWCAPP SLOWCAPP VSS cap_cmim w=6u l=6u
XSLOWCAPN SLOWCAPN VSS cap_cmim w=6u l=6u
XSLOWGATENP INTP SLOW SLOWCAPP VSS sg13_lv_nmos w=0.5u l=0.13u
XSLOWGATEPP INTP FAST SLOWCAPP VDD sg13_lv_pmos w=1u l=0.13u
XSLOWGATENN INTN SLOW SLOWCAPN VSS sg13_lv_nmos w=0.5u l=0.13u
XSLOWGATEPN INTN FAST SLOWCAPN VDD sg13_lv_pmos w=1u l=0.13u
* parked at VDD in fast mode, no floating node
XSLOWPARKP SLOWCAPP SLOW VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSLOWPARKN SLOWCAPN SLOW VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* strongarm latch, pmos input, fires as the integration nodes fall through VDD-|vtp|
XLATCHTAIL LATCHTAIL CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u
* latch input, longer than minimum for matching
XLATCHINP XP INTP LATCHTAIL VDD sg13_lv_pmos w=3u l=0.3u
XLATCHINN XN INTN LATCHTAIL VDD sg13_lv_pmos w=3u l=0.3u
* cross-coupled pairs, longer than minimum for matching
XCROSSPP LATP LATN XP VDD sg13_lv_pmos w=1u l=0.2u
XCROSSPN LATN LATP XN VDD sg13_lv_pmos w=1u l=0.2u
XCROSSNP LATP LATN VSS VSS sg13_lv_nmos w=1u l=0.25u
XCROSSNN LATN LATP VSS VSS sg13_lv_nmos w=1u l=0.25u
* latch reset
XCLEARXP XP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLEARXN XN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLEARP LATP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLEARN LATN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* latch output inverters, switching threshold skewed high
* They keep the sr latch off the latch nodes, whose load would otherwise depend on the last decision.
XSETN SETB LATP VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XSETP SETB LATP VDD VDD sg13_lv_pmos w=1u l=0.13u
XRESETN RESETB LATN VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XRESETP RESETB LATN VDD VDD sg13_lv_pmos w=1u l=0.13u

* nand sr latch, holds the decision through reset
XHOLDPP1 OUTP SETB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHOLDPP2 OUTP OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHOLDPN1 OUTP SETB HOLDP VSS sg13_lv_nmos w=0.6u l=0.13u
XHOLDPN2 HOLDP OUTN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XHOLDNP1 OUTN RESETB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHOLDNP2 OUTN OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHOLDNN1 OUTN RESETB HOLDN VSS sg13_lv_nmos w=0.6u l=0.13u
XHOLDNN2 HOLDN OUTP VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends comparator
