track_stress: peak voltage across the terminals of every sampling and reset device, input stepping over the span

* supplies and sources
VGROUND vss 0 0
VSUPPLY supply vss {vdd}
RSUPPLY supply vdd 1
VREFSOURCE refsource vss {vref}
RREF refsource vref 10
VINPSOURCE inpsource vss PWL(0 {vicm-0.5} 1150n {vicm-0.5} 1151n {vicm+0.5} 2500n {vicm+0.5} 2501n {vicm-0.5})
RINP inpsource vinp 100
VINNSOURCE innsource vss PWL(0 {vicm+0.5} 1150n {vicm+0.5} 1151n {vicm-0.5} 2500n {vicm-0.5} 2501n {vicm+0.5})
RINN innsource vinn 100

* three fast conversions from 62.5 ns: the input steps while tracking in the second and while holding in the third
VSAMPLE samplein vss PULSE(0 {vdd} 124.75n 0.5n 0.5n 124.5n 1000n)
VRESET resetin vss PULSE(0 {vdd} 62.25n 0.5n 0.5n 218.25n 1000n)
VENABLE enablein vss PULSE({vdd} 0 93.5n 0.5n 0.5n 155.75n 1000n)
VADATA adatain vss PULSE(0 {vdd} 62.25n 0.5n 0.5n 187n 1000n)
XBUFSAMPLE sample samplein vdd vss sg13g2_buf_2
XBUFRESET rst_top resetin vdd vss sg13g2_buf_2
XBUFENABLE enable enablein vdd vss sg13g2_buf_2
XBUFADATA adata adatain vdd vss sg13g2_buf_2
XBUFBDATA bdata vdd vdd vss sg13g2_buf_2

XSWITCHP vinp sample pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 vdd vss bootstrap_switch
XDRIVERP adata adata adata adata adata adata adata adata adata bdata bdata bdata bdata bdata bdata bdata bdata bdata enable
+ pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 vref vdd vss cdac_driver
XDACP topp pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 vss cdac_half
XSWITCHN vinn sample na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 vdd vss bootstrap_switch
XDRIVERN adata adata adata adata adata adata adata adata adata bdata bdata bdata bdata bdata bdata bdata bdata bdata enable
+ na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 vref vdd vss cdac_driver
XDACN topn na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 vss cdac_half
XRESET vref rst_top topp topn vcm vdd vss vcm_reset

* the released top plates have no dc path, so they start from a held level
.ic v(topp)=0.75 v(topn)=0.75

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1n 3062.5n 0 0.5n

* drain gate source bulk of each device; the capacitors are listed as drain and source
set drain = ( xswitchp.cap_bottom xswitchp.discharge xswitchp.hold xswitchp.hold xswitchp.cap_top xswitchp.cap_bottom xswitchp.gate xswitchp.cap_bottom xswitchp.top_gate xswitchp.top_gate xswitchp.top_gate xswitchp.gate xswitchp.discharge xswitchp.cap_top )
set gate = ( sample xswitchp.hold sample sample xswitchp.gate xswitchp.hold xswitchp.top_gate xswitchp.gate sample xswitchp.gate sample vdd xswitchp.hold xswitchp.cap_top )
set source = ( vinp vdd vdd vss vdd vss xswitchp.cap_top vinp xswitchp.cap_bottom xswitchp.cap_bottom vdd xswitchp.discharge vss xswitchp.cap_bottom )
set bulk = ( vss vdd vdd vss xswitchp.cap_top vss xswitchp.cap_top vss vss vss vdd vss vss xswitchp.cap_bottom )
let booster_peak_v = 0
let booster_bulk_peak_v = 0
let k = 1
repeat 14
  let across = vecmax(abs(v($drain[$&k]) - v($gate[$&k])))
  if across > booster_peak_v
    let booster_peak_v = across
  end
  let across = vecmax(abs(v($drain[$&k]) - v($source[$&k])))
  if across > booster_peak_v
    let booster_peak_v = across
  end
  let across = vecmax(abs(v($gate[$&k]) - v($source[$&k])))
  if across > booster_peak_v
    let booster_peak_v = across
  end
  let across = vecmax(abs(v($drain[$&k]) - v($bulk[$&k])))
  if across > booster_bulk_peak_v
    let booster_bulk_peak_v = across
  end
  let across = vecmax(abs(v($gate[$&k]) - v($bulk[$&k])))
  if across > booster_bulk_peak_v
    let booster_bulk_peak_v = across
  end
  let across = vecmax(abs(v($source[$&k]) - v($bulk[$&k])))
  if across > booster_bulk_peak_v
    let booster_bulk_peak_v = across
  end
  let k = k + 1
end

* sampling switches: plate, gate and input of both halves
let switch_peak_v = 0
let switch_bulk_peak_v = 0
foreach plate pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0
  let across = vecmax(abs(v($plate) - v(xswitchp.gate)))
  if across > switch_peak_v
    let switch_peak_v = across
  end
  let across = vecmax(abs(v($plate) - v(vinp)))
  if across > switch_peak_v
    let switch_peak_v = across
  end
end
foreach plate na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
  let across = vecmax(abs(v($plate) - v(xswitchn.gate)))
  if across > switch_peak_v
    let switch_peak_v = across
  end
  let across = vecmax(abs(v($plate) - v(vinn)))
  if across > switch_peak_v
    let switch_peak_v = across
  end
end
let across = vecmax(abs(v(xswitchp.gate) - v(vinp)))
if across > switch_peak_v
  let switch_peak_v = across
end
let across = vecmax(abs(v(xswitchn.gate) - v(vinn)))
if across > switch_peak_v
  let switch_peak_v = across
end
let switch_bulk_peak_v = vecmax(v(xswitchp.gate))
if vecmax(v(xswitchn.gate)) > switch_bulk_peak_v
  let switch_bulk_peak_v = vecmax(v(xswitchn.gate))
end

* top-plate reset: booster, stacked switches and decoupling
set drain = ( xreset.cap_bottom xreset.discharge xreset.off xreset.off xreset.cap_top xreset.cap_bottom xreset.gate xreset.cap_bottom xreset.top_gate xreset.top_gate xreset.top_gate xreset.gate xreset.discharge xreset.cap_top topp xreset.middlep topn xreset.middlen vss )
set gate = ( rst_top xreset.off rst_top rst_top xreset.gate xreset.off xreset.top_gate xreset.gate rst_top xreset.gate rst_top vdd xreset.off xreset.cap_top xreset.gate xreset.gate xreset.gate xreset.gate vcm )
set source = ( vcm vdd vdd vss vdd vss xreset.cap_top vcm xreset.cap_bottom xreset.cap_bottom vdd xreset.discharge vss xreset.cap_bottom xreset.middlep vcm xreset.middlen vcm vss )
set bulk = ( vss vdd vdd vss xreset.cap_top vss xreset.cap_top vss vss vss vdd vss vss xreset.cap_bottom vss vss vss vss vss )
let reset_peak_v = 0
let reset_bulk_peak_v = 0
let k = 1
repeat 19
  let across = vecmax(abs(v($drain[$&k]) - v($gate[$&k])))
  if across > reset_peak_v
    let reset_peak_v = across
  end
  let across = vecmax(abs(v($drain[$&k]) - v($source[$&k])))
  if across > reset_peak_v
    let reset_peak_v = across
  end
  let across = vecmax(abs(v($gate[$&k]) - v($source[$&k])))
  if across > reset_peak_v
    let reset_peak_v = across
  end
  let across = vecmax(abs(v($drain[$&k]) - v($bulk[$&k])))
  if across > reset_bulk_peak_v
    let reset_bulk_peak_v = across
  end
  let across = vecmax(abs(v($gate[$&k]) - v($bulk[$&k])))
  if across > reset_bulk_peak_v
    let reset_bulk_peak_v = across
  end
  let across = vecmax(abs(v($source[$&k]) - v($bulk[$&k])))
  if across > reset_bulk_peak_v
    let reset_bulk_peak_v = across
  end
  let k = k + 1
end
let top_plate_lowest_v = vecmin(v(topp))
if vecmin(v(topn)) < top_plate_lowest_v
  let top_plate_lowest_v = vecmin(v(topn))
end
print booster_peak_v booster_bulk_peak_v switch_peak_v switch_bulk_peak_v reset_peak_v reset_bulk_peak_v top_plate_lowest_v
.endc
.end
