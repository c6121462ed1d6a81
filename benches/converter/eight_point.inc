.include converter.inc

* differential input at the eight code centres, changed in each park cycle
VINP vinp_source 0 PWL(0 0 {t_ramp} {vicm + ((51 - 511.5) * vref / 512) / 2} {t_first + 1 * t_conversion + period / 4} {vicm + ((51 - 511.5) * vref / 512) / 2} {t_first + 1 * t_conversion + period / 4 + 1n} {vicm + ((204 - 511.5) * vref / 512) / 2} {t_first + 2 * t_conversion + period / 4} {vicm + ((204 - 511.5) * vref / 512) / 2} {t_first + 2 * t_conversion + period / 4 + 1n} {vicm + ((358 - 511.5) * vref / 512) / 2} {t_first + 3 * t_conversion + period / 4} {vicm + ((358 - 511.5) * vref / 512) / 2} {t_first + 3 * t_conversion + period / 4 + 1n} {vicm + ((511 - 511.5) * vref / 512) / 2} {t_first + 4 * t_conversion + period / 4} {vicm + ((511 - 511.5) * vref / 512) / 2} {t_first + 4 * t_conversion + period / 4 + 1n} {vicm + ((512 - 511.5) * vref / 512) / 2} {t_first + 5 * t_conversion + period / 4} {vicm + ((512 - 511.5) * vref / 512) / 2} {t_first + 5 * t_conversion + period / 4 + 1n} {vicm + ((665 - 511.5) * vref / 512) / 2} {t_first + 6 * t_conversion + period / 4} {vicm + ((665 - 511.5) * vref / 512) / 2} {t_first + 6 * t_conversion + period / 4 + 1n} {vicm + ((819 - 511.5) * vref / 512) / 2} {t_first + 7 * t_conversion + period / 4} {vicm + ((819 - 511.5) * vref / 512) / 2} {t_first + 7 * t_conversion + period / 4 + 1n} {vicm + ((972 - 511.5) * vref / 512) / 2})
RINP vinp_source vinp 100
VINN vinn_source 0 PWL(0 0 {t_ramp} {vicm - ((51 - 511.5) * vref / 512) / 2} {t_first + 1 * t_conversion + period / 4} {vicm - ((51 - 511.5) * vref / 512) / 2} {t_first + 1 * t_conversion + period / 4 + 1n} {vicm - ((204 - 511.5) * vref / 512) / 2} {t_first + 2 * t_conversion + period / 4} {vicm - ((204 - 511.5) * vref / 512) / 2} {t_first + 2 * t_conversion + period / 4 + 1n} {vicm - ((358 - 511.5) * vref / 512) / 2} {t_first + 3 * t_conversion + period / 4} {vicm - ((358 - 511.5) * vref / 512) / 2} {t_first + 3 * t_conversion + period / 4 + 1n} {vicm - ((511 - 511.5) * vref / 512) / 2} {t_first + 4 * t_conversion + period / 4} {vicm - ((511 - 511.5) * vref / 512) / 2} {t_first + 4 * t_conversion + period / 4 + 1n} {vicm - ((512 - 511.5) * vref / 512) / 2} {t_first + 5 * t_conversion + period / 4} {vicm - ((512 - 511.5) * vref / 512) / 2} {t_first + 5 * t_conversion + period / 4 + 1n} {vicm - ((665 - 511.5) * vref / 512) / 2} {t_first + 6 * t_conversion + period / 4} {vicm - ((665 - 511.5) * vref / 512) / 2} {t_first + 6 * t_conversion + period / 4 + 1n} {vicm - ((819 - 511.5) * vref / 512) / 2} {t_first + 7 * t_conversion + period / 4} {vicm - ((819 - 511.5) * vref / 512) / 2} {t_first + 7 * t_conversion + period / 4 + 1n} {vicm - ((972 - 511.5) * vref / 512) / 2})
RINN vinn_source vinn 100
BVD vd 0 V=v(vinp_source) - v(vinn_source)
