reset_leak: current of the off reset switches and the precharged comparator inputs against plate voltage

* supplies
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 1
VREFSOURCE refsource 0 {vref}
RREF refsource vref 10

* reset switches held off as in the hold, both plates at the swept level
VRESET rst_top_in 0 0
XBUFRESET rst_top rst_top_in vdd 0 sg13g2_buf_1
VPLATE plate 0 0.65
VRESETP plate topp 0
VRESETN plate topn 0
XRESET vref rst_top topp topn vcm vdd 0 vcm_reset

* comparator precharged, as in the high phase of the clock, in slow mode
VCOMPAREP plate inp 0
VCOMPAREN plate inn 0
XCLOCK compare_clk vdd vdd 0 sg13g2_inv_1
VFAST fast_in 0 0
XBUFFAST fast fast_in vdd 0 sg13g2_buf_1
XCOMPARE inp inn compare_clk fast outp outn vdd 0 comparator

* one half of the dac, for its capacitance from the bottom plates to the top plate
VBOTTOM bottom 0 0 ac 1
VTOP top 0 0
XDAC top bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom
+ bottom bottom bottom 0 cdac_half

.options method=gear reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vplate 0.15 1.15 0.01
wrdata reset_leak.dat v(plate) i(vresetp) i(vresetn) i(vcomparep) i(vcomparen)
ac lin 1 1meg 1meg
let dac_capacitance = abs(imag(i(vtop))) / (2 * pi * real(frequency))
wrdata reset_leak_dac.dat dac_capacitance
.endc
.end
