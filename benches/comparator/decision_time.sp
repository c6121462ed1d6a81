decision_time: clock edge to the sr latch output at 0.1 LSB of input, both modes
.param vd=0.195m fastmode=1 extra=0

VDD supply 0 {vdd}
RDD supply vdd 1
VMODE fast 0 {fastmode*vdd}

* the converter's clock buffer and inverter ahead of the comparator
VCLKIN clkin 0 PULSE(0 {vdd} 2n 0.5n 0.5n 1u 2u)
XCLKBUF clkbuffered clkin vdd 0 sg13g2_buf_2
XCLKINV clkbar clkbuffered vdd 0 sg13g2_inv_2
XCLK clk clkbar vdd 0 sg13g2_inv_2

* top plates, 1.23 pF each, fed through 100k so they float during the decision
VINP sourcep 0 {0.65 + vd/2}
VINN sourcen 0 {0.65 - vd/2}
RINP sourcep inp 100k
RINN sourcen inn 100k
XTOPP inp 0 cap_cmim w=28.6u l=28.6u
XTOPN inn 0 cap_cmim w=28.6u l=28.6u

XDUT inp inn clk fast outp outn vdd 0 comparator
* a known capacitor on both integration nodes, for the cause check
CEXTRAP xdut.intp 0 {extra}
CEXTRAN xdut.intn 0 {extra}
* the sr latch starts on the wrong side, so the decision must flip it
.ic v(outp)=0 v(outn)={vdd}
XLOADP bufp outp vdd 0 sg13g2_buf_1
XLOADN bufn outn vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(clk) v(outp) v(outn)
set mode = 1
while $mode >= 0
  alterparam fastmode = $mode
  reset
  if $mode = 1
    tran 0.02n 40n 0 0.05n
  else
    tran 0.02n 100n 0 0.05n
  end
  let half = v(supply)[0]/2
  meas tran clock_edge WHEN v(clk)=$&half RISE=1
  meas tran output_edge WHEN v(outp)=$&half RISE=1
  let delay_ns = (output_edge - clock_edge)*1e9
  if $mode = 1
    let decision_fast_ns = delay_ns
    print decision_fast_ns
  else
    let decision_slow_ns = delay_ns
    print decision_slow_ns
  end
  destroy all
  let count = $mode - 1
  set mode = "$&count"
end
.endc
.end
