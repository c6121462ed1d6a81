track_distortion: tracking distortion of the sampling switches near 490 khz, full-scale differential input

* 490.196 khz puts one period on exactly 2040 steps of 1 ns, so the dft needs no window
.param frequency={1/2.04u}

* supplies and sources
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 1
VREFSOURCE refsource 0 {vref}
RREF refsource vref 10
VINPSOURCE inpsource 0 SIN({vicm} 0.5 {frequency} 50n)
RINP inpsource vinp 100
VINNSOURCE innsource 0 SIN({vicm} -0.5 {frequency} 50n)
RINN innsource vinn 100

* both boosters charge for 20 ns, then track and top-plate reset stay on
VSAMPLE samplein 0 PWL(0 0 19.75n 0 20.25n {vdd})
VRESET resetin 0 PWL(0 0 19.75n 0 20.25n {vdd})
XBUFSAMPLE sample samplein vdd 0 sg13g2_buf_2
XBUFRESET rst_top resetin vdd 0 sg13g2_buf_2
XBUFLOW low vdd vdd 0 sg13g2_inv_1

XSWITCHP vinp sample pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 vdd 0 bootstrap_switch
XDRIVERP low low low low low low low low low low low low low low low low low low low
+ pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 vref vdd 0 cdac_driver
XDACP topp pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 0 cdac_half
XSWITCHN vinn sample na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 vdd 0 bootstrap_switch
XDRIVERN low low low low low low low low low low low low low low low low low low low
+ na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 vref vdd 0 cdac_driver
XDACN topn na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 0 cdac_half
XRESET vref rst_top topp topn vcm vdd 0 vcm_reset

* the released top plates and bottom plates have no dc path before tracking starts
.ic v(topp)=0.75 v(topn)=0.75 v(pa8)=0.6 v(pb0)=0.6 v(na8)=0.6 v(nb0)=0.6

.options method=gear reltol=1e-5
.control
set num_threads=1
save v(inpsource) v(innsource) v(pa8) v(na8) v(pb0) v(nb0) v(topp) v(topn)
tran 1n 4.2u 0 1n

* one period at the end
linearize
let period = 2.04e-6
let start = 4.2e-6 - period
let step = time[1] - time[0]
let first = floor(start/step + 0.5)
let last = first + floor(period/step + 0.5) - 1
let t = time[first,last]
let phase = 2*pi*(t - t[0])/period
let whole_differential = (v(pa8)-v(topp)) - (v(na8)-v(topn))
let whole_single = v(pa8)-v(topp)
let whole_smallest = (v(pb0)-v(topp)) - (v(nb0)-v(topn))
let differential = whole_differential[first,last]
let single = whole_single[first,last]
let smallest = whole_smallest[first,last]
let count = length(t)

let h1 = sqrt(mean(differential*cos(phase))^2 + mean(differential*sin(phase))^2)
let h2 = sqrt(mean(differential*cos(2*phase))^2 + mean(differential*sin(2*phase))^2)
let h3 = sqrt(mean(differential*cos(3*phase))^2 + mean(differential*sin(3*phase))^2)
let h4 = sqrt(mean(differential*cos(4*phase))^2 + mean(differential*sin(4*phase))^2)
let h5 = sqrt(mean(differential*cos(5*phase))^2 + mean(differential*sin(5*phase))^2)
let thd_db = 10*log10((h2^2+h3^2+h4^2+h5^2)/h1^2)
let hd3_db = 20*log10(h3/h1)
let amplitude_v = 2*h1

let s1 = sqrt(mean(single*cos(phase))^2 + mean(single*sin(phase))^2)
let s2 = sqrt(mean(single*cos(2*phase))^2 + mean(single*sin(2*phase))^2)
let s3 = sqrt(mean(single*cos(3*phase))^2 + mean(single*sin(3*phase))^2)
let single_hd2_db = 20*log10(s2/s1)
let single_hd3_db = 20*log10(s3/s1)

let b1 = sqrt(mean(smallest*cos(phase))^2 + mean(smallest*sin(phase))^2)
let b2 = sqrt(mean(smallest*cos(2*phase))^2 + mean(smallest*sin(2*phase))^2)
let b3 = sqrt(mean(smallest*cos(3*phase))^2 + mean(smallest*sin(3*phase))^2)
let smallest_thd_db = 10*log10((b2^2+b3^2)/b1^2)
print count amplitude_v thd_db hd3_db single_hd2_db single_hd3_db smallest_thd_db
.endc
.end
