.subckt cdac_driver AD8 AD7 AD6 AD5 AD4 AD3 AD2 AD1 AD0 BD8 BD7 BD6 BD5 BD4 BD3 BD2 BD1 BD0 EN A8 A7 A6 A5 A4 A3 A2 A1 A0 B8 B7 B6 B5 B4 B3 B2 B1 B0 VREF VDD VSS

* enable make delay
* the make edge must come after the sampling switches open (about 1 ns), so it is
* delayed by 1.9 to 2.3 ns over the corners. long channels keep the spread small.
XMDP1 ENSLOW EN VDD VDD sg13_lv_pmos w=0.15u l=1u $ slow stage
XMDN1 ENSLOW EN VSS VSS sg13_lv_nmos w=0.15u l=1u $ slow stage
XMDC1 VSS ENSLOW VSS VSS sg13_lv_nmos w=0.5u l=1u $ delay load, 2 ns at tt
XMDP2 ENLATE ENSLOW VDD VDD sg13_lv_pmos w=0.15u l=1u $ slow stage
XMDN2 ENLATE ENSLOW VSS VSS sg13_lv_nmos w=0.15u l=1u $ slow stage
XMDC2 VSS ENLATE VSS VSS sg13_lv_nmos w=0.5u l=1u $ delay load

* enable gate, release straight from en
XMEP1 ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ fast release
XMEP2 ENB ENLATE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMEN1 ENB EN STACK VSS sg13_lv_nmos w=0.8u l=0.13u $ drives 18 nor2 inputs
XMEN2 STACK ENLATE VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMIP ENI ENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives 18 nand2 inputs
XMIN ENI ENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* bank a
* widths follow the group down to minimum, so groups below 32 units settle early
XA8 AD8 ENI ENB A8 VREF VDD VSS cdac_driver_slice wp=2u wn=0.8u $ 128 units, tau 0.7 ns at slow_cold
XA7 AD7 ENI ENB A7 VREF VDD VSS cdac_driver_slice wp=1u wn=0.4u $ 64 units
XA6 AD6 ENI ENB A6 VREF VDD VSS cdac_driver_slice wp=0.5u wn=0.2u $ 32 units
XA5 AD5 ENI ENB A5 VREF VDD VSS cdac_driver_slice wp=0.25u wn=0.15u $ 16 units, minimum nmos
XA4 AD4 ENI ENB A4 VREF VDD VSS cdac_driver_slice wp=0.15u wn=0.15u $ minimum
XA3 AD3 ENI ENB A3 VREF VDD VSS cdac_driver_slice wp=0.15u wn=0.15u $ minimum
XA2 AD2 ENI ENB A2 VREF VDD VSS cdac_driver_slice wp=0.15u wn=0.15u $ minimum
XA1 AD1 ENI ENB A1 VREF VDD VSS cdac_driver_slice wp=0.15u wn=0.15u $ minimum
XA0 AD0 ENI ENB A0 VREF VDD VSS cdac_driver_slice wp=0.15u wn=0.15u $ minimum

* bank b, a mirror of bank a
XB8 BD8 ENI ENB B8 VREF VDD VSS cdac_driver_slice wp=2u wn=0.8u
XB7 BD7 ENI ENB B7 VREF VDD VSS cdac_driver_slice wp=1u wn=0.4u
XB6 BD6 ENI ENB B6 VREF VDD VSS cdac_driver_slice wp=0.5u wn=0.2u
XB5 BD5 ENI ENB B5 VREF VDD VSS cdac_driver_slice wp=0.25u wn=0.15u
XB4 BD4 ENI ENB B4 VREF VDD VSS cdac_driver_slice wp=0.15u wn=0.15u
XB3 BD3 ENI ENB B3 VREF VDD VSS cdac_driver_slice wp=0.15u wn=0.15u
XB2 BD2 ENI ENB B2 VREF VDD VSS cdac_driver_slice wp=0.15u wn=0.15u
XB1 BD1 ENI ENB B1 VREF VDD VSS cdac_driver_slice wp=0.15u wn=0.15u
XB0 BD0 ENI ENB B0 VREF VDD VSS cdac_driver_slice wp=0.15u wn=0.15u
.ends cdac_driver

.subckt cdac_driver_slice D ENI ENB OUT VREF VDD VSS wp=0.15u wn=0.15u

* nand2 for the pmos gate, fast rise turns the pmos off first
XMGP1 PGATE D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMGP2 PGATE ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMGN1 PGATE D PSTACK VSS sg13_lv_nmos w=0.15u l=0.13u $ slow fall, break before make
XMGN2 PSTACK ENI VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* nor2 for the nmos gate, fast fall turns the nmos off first
XMHP1 NSTACK ENB VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ slow rise, break before make
XMHP2 NGATE D NSTACK VDD sg13_lv_pmos w=0.15u l=0.13u
XMHN1 NGATE D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMHN2 NGATE ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output
* the pmos well sits on vdd, not vref, because the plates track inputs up to 1.1 V
* while the driver is off. its gate at vdd holds it off from vref as well.
XMOP OUT PGATE VREF VDD sg13_lv_pmos w={wp} l=0.13u
XMON OUT NGATE VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends cdac_driver_slice
