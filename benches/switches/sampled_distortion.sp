sampled_distortion: distortion of the sampled input on the controller's sequence, fast mode near 440 khz
.param period=62.5n t_park={4 * period} tmax=0.5n
* source resistance of each input pin, as the model's block simulations feed it
.param rsource=100
.include ../../circuits/sar_adc.spice
.include ../controller/controller_timing.inc
.include sampled_distortion_drive.inc

* Seven periods of 437.5 khz fill sixteen conversions exactly, so the sixteen samples need no
* window. Two conversions run first. The codes of the drive are those of the samples, 0.98 V
* differential amplitude, so the search steps as it would.
.param frequency={7 / (16 * edge_next_park * period)}
.param t_first={t_park + (2 * edge_next_park + edge_sample_fall + 0.5) * period - 1n}
.param t_stop={t_first + 15 * edge_next_park * period + 2n}

* supplies
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source vdd 1
VREFERENCE vref_source 0 {vref}
RREFERENCE vref_source vref 10

* clock, 0.5 ns edges into a kit buffer
VCLOCK clock_source 0 PULSE(0 {vdd} 0 0.5n 0.5n {period / 2 - 0.5n} {period})
XCLOCK clk clock_source vdd 0 sg13g2_buf_4

* differential sine around vicm
VINP vinp_source 0 SIN({vicm} 0.49 {frequency} 0 0 0)
RINP vinp_source vinp {rsource}
VINN vinn_source 0 SIN({vicm} -0.49 {frequency} 0 0 0)
RINN vinn_source vinn {rsource}

XADC vinp vinn vref vdd vdd 0 clk sample rst_top drv_en fast pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 cmp_p cmp_n sar_adc
XLOAD_P cmp_p_load cmp_p vdd 0 sg13g2_buf_1
XLOAD_N cmp_n_load cmp_n vdd 0 sg13g2_buf_1

* the top plates float in reset, so they start from the level of a conversion
.ic v(xadc.topp)=0.75 v(xadc.topn)=0.75

* times for the measures in .control
VTIME_FIRST time_first 0 {t_first}
VTIME_STEP time_step 0 {edge_next_park * period}
RTIME_FIRST time_first 0 1meg
RTIME_STEP time_step 0 1meg

.tran 0.1n {t_stop} 0 {tmax}
.options method=gear reltol=1e-4
.control
set num_threads=1
save xadc.topp xadc.topn time_first time_step
run
rusage traniter tranpoints
let t_first = v(time_first)[0]
let t_step = v(time_step)[0]

* each sample is read as the top-plate difference on the start pattern, comparator precharged,
* before the D9 step
let difference = v(xadc.topp) - v(xadc.topn)
let samples = vector(16)
let k = 0
while k < 16
  let t_read = t_first + k * t_step
  meas tran sample find difference at=$&t_read
  let samples[k] = sample
  let k = k + 1
end
set wr_vecnames
setscale samples
wrdata sampled.dat samples
.endc
.end
