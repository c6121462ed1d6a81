comparator input-referred noise, estimated from .noise
* a transient gives the integration time (clock edge to latch output at half supply) and the integration node voltage at that moment
* the preamplifier is then held at its mid-integration operating point and its input noise is integrated from the conversion rate to 1/(2*T_int)
* noise below the conversion rate acts as a slow offset within one conversion, so it is left out

* supply through 1 ohm, as in the converter benches
VDD supply 0 {vdd}
RDD supply vdd 1
VMODE fast 0 {vdd}

* timing copy, fed from the top-plate capacitance through 100k
VCLKIN clkin 0 PULSE(0 {vdd} 2n 0.5n 0.5n 1u 2u)
XCLKBUF clk clkin vdd 0 sg13g2_buf_2
VINP sourcep 0 {0.65 + 0.5m}
VINN sourcen 0 {0.65 - 0.5m}
RINP sourcep inp 100k
RINN sourcen inn 100k
XTOPP inp 0 cap_cmim w=28.6u l=28.6u
XTOPN inn 0 cap_cmim w=28.6u l=28.6u
XDUT inp inn clk fast outp outn vdd 0 comparator
XLOADP bufp outp vdd 0 sg13g2_buf_1
XLOADN bufn outn vdd 0 sg13g2_buf_1

* noise copy, clock held high, integration nodes held at vmid by inductors that are open in the noise band
VHOLD clkhold 0 {vdd}
VNOISEP noisep 0 0.65 ac 1
VNOISEN noisen 0 0.65
VMID mid 0 {vdd}
XNOISE noisep noisen clkhold fast noiseoutp noiseoutn vdd 0 comparator
LHOLDP xnoise.intp mid 1k
LHOLDN xnoise.intn mid 1k
XNLOADP nbufp noiseoutp vdd 0 sg13g2_buf_1
XNLOADN nbufn noiseoutn vdd 0 sg13g2_buf_1

.control
set num_threads=1
op
let supply = v(vdd)
let half = supply/2
set supply = "$&supply"
set half = "$&half"

* fast mode, FAST high
alter VMODE dc = $supply
tran 0.02n 40n 0 0.05n
meas tran tclk WHEN v(clk)=$half RISE=1
meas tran tfire WHEN v(xdut.latp)=$half RISE=1
meas tran vfirep FIND v(xdut.intp) AT=tfire
meas tran vfiren FIND v(xdut.intn) AT=tfire
let tint_fast_ns = (tfire - tclk)*1e9
let vmid_fast_v = ($supply + (vfirep + vfiren)/2)/2
let fstop = 0.5e9/tint_fast_ns
set vmid = "$&vmid_fast_v"
set fstop = "$&fstop"
print tint_fast_ns vmid_fast_v
alter VMID dc = $vmid
noise v(xnoise.intp, xnoise.intn) VNOISEP dec 50 1e6 $fstop
let vn_fast_mv = inoise_total*1e3
print vn_fast_mv

* slow mode, FAST low
alter VMODE dc = 0
tran 0.02n 150n 0 0.05n
meas tran tclk WHEN v(clk)=$half RISE=1
meas tran tfire WHEN v(xdut.latp)=$half RISE=1
meas tran vfirep FIND v(xdut.intp) AT=tfire
meas tran vfiren FIND v(xdut.intn) AT=tfire
let tint_slow_ns = (tfire - tclk)*1e9
let vmid_slow_v = ($supply + (vfirep + vfiren)/2)/2
let fstop = 0.5e9/tint_slow_ns
set vmid = "$&vmid_slow_v"
set fstop = "$&fstop"
print tint_slow_ns vmid_slow_v
alter VMID dc = $vmid
noise v(xnoise.intp, xnoise.intn) VNOISEP dec 50 1e5 $fstop
let vn_slow_mv = inoise_total*1e3
print vn_slow_mv

echo "note: vn_fast_mv and vn_slow_mv are estimates from .noise, the preamplifier held at its mid-integration operating point and its input noise integrated from the conversion rate to 1/(2*T_int), latch noise not included"
.endc
.end
