swap_acts: conversions with one unit added to group a8 of the p half, fast mode
.param period=62.5n t_reset=1.5u fast_mode=1 tmax=1n conversions=2 corr2=0
.include ../../circuits/sar_adc.spice
.include converter.inc

* VCM starts at its level, so a reset of 1.5 us charges the boosters; the row needs no power-up
.ic v(xadc.vcm)={0.75 * vref}

* One unit of the kit's capacitor in parallel with the 128 of group a8 of the p half, whatever the
* corner. The post takes it as --extra pa8=1.
XEXTRA xadc.topp xadc.plate_pa8 cap_cmim w=1.2u l=1.2u

* Inputs in LSB where the swapped code must be one below the code (405, 404) and one above
* (568, 569), each about 0.5 LSB from every threshold of both roles in the charge model.
.param input_below_lsb=-106.9 input_above_lsb=56.94
VINP vinp_source 0 PWL(0 0 {t_ramp} {vicm + input_below_lsb * vref / 1024} {t_first + t_conversion + period / 4} {vicm + input_below_lsb * vref / 1024} {t_first + t_conversion + period / 4 + 1n} {vicm + input_above_lsb * vref / 1024})
RINP vinp_source vinp 100
VINN vinn_source 0 PWL(0 0 {t_ramp} {vicm - input_below_lsb * vref / 1024} {t_first + t_conversion + period / 4} {vicm - input_below_lsb * vref / 1024} {t_first + t_conversion + period / 4 + 1n} {vicm - input_above_lsb * vref / 1024})
RINN vinn_source vinn 100
BVD vd 0 V=v(vinp_source) - v(vinn_source)

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save eoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dhalf flag vd
run
rusage traniter tranpoints time
wrdata swap_acts.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dhalf) v(flag) v(vd)
.endc
.end
