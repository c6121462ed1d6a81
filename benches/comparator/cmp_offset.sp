comparator offset by binary search, one mismatch sample a run
* vos is the differential input INP-INN at which the decision flips, found in 12 comparisons per mode over +-32 mV
* an offset outside the range prints as out_of_range, so the row has no value rather than a clipped one

.param vd=0 fastmode=1
* supply through 1 ohm, as in the converter benches
VDD supply 0 {vdd}
RDD supply vdd 1
VMODE fast 0 {fastmode*vdd}

* clock through a kit buffer, one rising edge a run
VCLKIN clkin 0 PULSE(0 {vdd} 2n 0.5n 0.5n 1u 2u)
XCLKBUF clk clkin vdd 0 sg13g2_buf_2

* top plates, 1.23 pF each, fed through 100k so they float during the decision
VINP sourcep 0 {0.65 + vd/2}
VINN sourcen 0 {0.65 - vd/2}
RINP sourcep inp 100k
RINN sourcen inn 100k
XTOPP inp 0 cap_cmim w=28.6u l=28.6u
XTOPN inn 0 cap_cmim w=28.6u l=28.6u

XDUT inp inn clk fast outp outn vdd 0 comparator
* sr latch preset, so the operating point never starts it metastable
.ic v(outp)={vdd} v(outn)=0
XLOADP bufp outp vdd 0 sg13g2_buf_1
XLOADN bufn outn vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(outp) v(outn)
set mode = 1

while $mode >= 0
  alterparam fastmode = $mode
  set low = -0.032
  set high = 0.032
  set ups = 0
  set downs = 0
  set step = 0

  while $step < 12
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vd = $middle
    reset

    * Keep tmax near the latch time constant. With steps of a few ns the implicit integration damps
    * the regeneration, and the latch can sit at its metastable point for the whole phase.
    if $mode = 1
      tran 0.05n 20n 0 0.1n
    else
      tran 0.05n 60n 0 0.1n
    end
    let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
    if decision > 0
      set high = $middle
      let count = $ups + 1
      set ups = "$&count"
    else
      set low = $middle
      let count = $downs + 1
      set downs = "$&count"
    end
    destroy all
    let count = $step + 1
    set step = "$&count"
  end

  let vos = ($low + $high)/2*1e3
  if $ups = 0 or $downs = 0
    set vos = out_of_range
  else
    set vos = "$&vos"
  end
  if $mode = 1
    echo "vos_fast_mv = $vos"
  else
    echo "vos_slow_mv = $vos"
  end
  let count = $mode - 1
  set mode = "$&count"
end
.endc
.end
