.subckt sar_adc VINP VINN VREF VDD VDDD VSS CLK SAMPLE RST_TOP DRV_EN CMP_FAST PA8 PA7 PA6 PA5 PA4 PA3 PA2 PA1 PA0 PB8 PB7 PB6 PB5 PB4 PB3 PB2 PB1 PB0 NA8 NA7 NA6 NA5 NA4 NA3 NA2 NA1 NA0 NB8 NB7 NB6 NB5 NB4 NB3 NB2 NB1 NB0 CMP_P CMP_N

* P half
XSAMPLE_P VINP SAMPLE PLATE_PA8 PLATE_PA7 PLATE_PA6 PLATE_PA5 PLATE_PA4 PLATE_PA3 PLATE_PA2 PLATE_PA1 PLATE_PA0 PLATE_PB8 PLATE_PB7 PLATE_PB6 PLATE_PB5 PLATE_PB4 PLATE_PB3 PLATE_PB2 PLATE_PB1 PLATE_PB0 VDD VSS bootstrap_switch
XDRIVER_P PA8 PA7 PA6 PA5 PA4 PA3 PA2 PA1 PA0 PB8 PB7 PB6 PB5 PB4 PB3 PB2 PB1 PB0 DRV_EN PLATE_PA8 PLATE_PA7 PLATE_PA6 PLATE_PA5 PLATE_PA4 PLATE_PA3 PLATE_PA2 PLATE_PA1 PLATE_PA0 PLATE_PB8 PLATE_PB7 PLATE_PB6 PLATE_PB5 PLATE_PB4 PLATE_PB3 PLATE_PB2 PLATE_PB1 PLATE_PB0 VREF VDD VSS cdac_driver
XDAC_P TOPP PLATE_PA8 PLATE_PA7 PLATE_PA6 PLATE_PA5 PLATE_PA4 PLATE_PA3 PLATE_PA2 PLATE_PA1 PLATE_PA0 PLATE_PB8 PLATE_PB7 PLATE_PB6 PLATE_PB5 PLATE_PB4 PLATE_PB3 PLATE_PB2 PLATE_PB1 PLATE_PB0 VSS cdac_half

* N half
XSAMPLE_N VINN SAMPLE PLATE_NA8 PLATE_NA7 PLATE_NA6 PLATE_NA5 PLATE_NA4 PLATE_NA3 PLATE_NA2 PLATE_NA1 PLATE_NA0 PLATE_NB8 PLATE_NB7 PLATE_NB6 PLATE_NB5 PLATE_NB4 PLATE_NB3 PLATE_NB2 PLATE_NB1 PLATE_NB0 VDD VSS bootstrap_switch
XDRIVER_N NA8 NA7 NA6 NA5 NA4 NA3 NA2 NA1 NA0 NB8 NB7 NB6 NB5 NB4 NB3 NB2 NB1 NB0 DRV_EN PLATE_NA8 PLATE_NA7 PLATE_NA6 PLATE_NA5 PLATE_NA4 PLATE_NA3 PLATE_NA2 PLATE_NA1 PLATE_NA0 PLATE_NB8 PLATE_NB7 PLATE_NB6 PLATE_NB5 PLATE_NB4 PLATE_NB3 PLATE_NB2 PLATE_NB1 PLATE_NB0 VREF VDD VSS cdac_driver
XDAC_N TOPN PLATE_NA8 PLATE_NA7 PLATE_NA6 PLATE_NA5 PLATE_NA4 PLATE_NA3 PLATE_NA2 PLATE_NA1 PLATE_NA0 PLATE_NB8 PLATE_NB7 PLATE_NB6 PLATE_NB5 PLATE_NB4 PLATE_NB3 PLATE_NB2 PLATE_NB1 PLATE_NB0 VSS cdac_half

* common mode and top-plate reset
XVCM VREF RST_TOP TOPP TOPN VCM VDD VSS vcm_reset

* comparator, evaluating in the low phase of clk
XCLOCK COMPARE_CLK CLK VDD VSS sg13g2_inv_2
XCOMPARE TOPP TOPN COMPARE_CLK CMP_FAST CMP_P CMP_N VDD VSS comparator
.ends sar_adc
