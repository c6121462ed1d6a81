bank_sums: capacitance of each group to the top plate, one dac half
* the top is held at ac ground by its source, whose current gives the capacitance of the one group driven

VTOP topsource 0 dc {0.75*vref} ac 0
RTOP topsource top 10

* every bottom plate at the same bias, so a voltage coefficient favours neither bank
VA8 a8source 0 dc {0.5*vref} ac 0
VA7 a7source 0 dc {0.5*vref} ac 0
VA6 a6source 0 dc {0.5*vref} ac 0
VA5 a5source 0 dc {0.5*vref} ac 0
VA4 a4source 0 dc {0.5*vref} ac 0
VA3 a3source 0 dc {0.5*vref} ac 0
VA2 a2source 0 dc {0.5*vref} ac 0
VA1 a1source 0 dc {0.5*vref} ac 0
VA0 a0source 0 dc {0.5*vref} ac 0
VB8 b8source 0 dc {0.5*vref} ac 0
VB7 b7source 0 dc {0.5*vref} ac 0
VB6 b6source 0 dc {0.5*vref} ac 0
VB5 b5source 0 dc {0.5*vref} ac 0
VB4 b4source 0 dc {0.5*vref} ac 0
VB3 b3source 0 dc {0.5*vref} ac 0
VB2 b2source 0 dc {0.5*vref} ac 0
VB1 b1source 0 dc {0.5*vref} ac 0
VB0 b0source 0 dc {0.5*vref} ac 0
RA8 a8source a8 10
RA7 a7source a7 10
RA6 a6source a6 10
RA5 a5source a5 10
RA4 a4source a4 10
RA3 a3source a3 10
RA2 a2source a2 10
RA1 a1source a1 10
RA0 a0source a0 10
RB8 b8source b8 10
RB7 b7source b7 10
RB6 b6source b6 10
RB5 b5source b5 10
RB4 b4source b4 10
RB3 b3source b3 10
RB2 b2source b2 10
RB1 b1source b1 10
RB0 b0source b0 10

XHALF top a8 a7 a6 a5 a4 a3 a2 a1 a0 b8 b7 b6 b5 b4 b3 b2 b1 b0 0 cdac_half

.control
set num_threads=1
save i(vtop)

* one group at a time; the results gather in a plot of their own
setplot new
set results = $curplot
foreach group a8 a7 a6 a5 a4 a3 a2 a1 a0 b8 b7 b6 b5 b4 b3 b2 b1 b0
  alter v$group acmag = 1
  ac lin 1 1meg 1meg
  set analysis = $curplot
  setplot $results
  let c_{$group}_ff = 1e15*imag({$analysis}.i(vtop))/(2*pi*1e6)
  alter v$group acmag = 0
end
setplot $results

* bank sums, in units of their mean
let sum_a_ff = c_a8_ff+c_a7_ff+c_a6_ff+c_a5_ff+c_a4_ff+c_a3_ff+c_a2_ff+c_a1_ff+c_a0_ff
let sum_b_ff = c_b8_ff+c_b7_ff+c_b6_ff+c_b5_ff+c_b4_ff+c_b3_ff+c_b2_ff+c_b1_ff+c_b0_ff
let unit_ff = (sum_a_ff+sum_b_ff)/512
let sum_diff_units = (sum_a_ff-sum_b_ff)/unit_ff
let sum_diff_abs_units = abs(sum_diff_units)

* each pair against its budget of 0.1 unit
let pair_8_units = (c_a8_ff-c_b8_ff)/unit_ff
let pair_7_units = (c_a7_ff-c_b7_ff)/unit_ff
let pair_6_units = (c_a6_ff-c_b6_ff)/unit_ff
let pair_5_units = (c_a5_ff-c_b5_ff)/unit_ff
let pair_4_units = (c_a4_ff-c_b4_ff)/unit_ff
let pair_3_units = (c_a3_ff-c_b3_ff)/unit_ff
let pair_2_units = (c_a2_ff-c_b2_ff)/unit_ff
let pair_1_units = (c_a1_ff-c_b1_ff)/unit_ff
let pair_0_units = (c_a0_ff-c_b0_ff)/unit_ff
let pairs = vector(9)
let pairs[0] = pair_8_units
let pairs[1] = pair_7_units
let pairs[2] = pair_6_units
let pairs[3] = pair_5_units
let pairs[4] = pair_4_units
let pairs[5] = pair_3_units
let pairs[6] = pair_2_units
let pairs[7] = pair_1_units
let pairs[8] = pair_0_units
let worst_pair_units = vecmax(abs(pairs))

print c_a8_ff c_a7_ff c_a6_ff c_a5_ff c_a4_ff c_a3_ff c_a2_ff c_a1_ff c_a0_ff
print c_b8_ff c_b7_ff c_b6_ff c_b5_ff c_b4_ff c_b3_ff c_b2_ff c_b1_ff c_b0_ff
print sum_a_ff sum_b_ff unit_ff
print pair_8_units pair_7_units pair_6_units pair_5_units pair_4_units pair_3_units pair_2_units pair_1_units pair_0_units
print worst_pair_units sum_diff_units sum_diff_abs_units
.endc
.end
