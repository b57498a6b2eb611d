.subckt flash_adc VDD VSS INP INN REFP REFN IBIAS CLK PD FACTOR2 FACTOR1 FACTOR0
+ CODE3 CODE2 CODE1 CODE0 VALID
+ TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ TRIM5_5 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM6_5 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0
+ TRIM7_5 TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0
+ TRIM8_5 TRIM8_4 TRIM8_3 TRIM8_2 TRIM8_1 TRIM8_0
+ TRIM9_5 TRIM9_4 TRIM9_3 TRIM9_2 TRIM9_1 TRIM9_0
+ TRIM10_5 TRIM10_4 TRIM10_3 TRIM10_2 TRIM10_1 TRIM10_0
+ TRIM11_5 TRIM11_4 TRIM11_3 TRIM11_2 TRIM11_1 TRIM11_0
+ TRIM12_5 TRIM12_4 TRIM12_3 TRIM12_2 TRIM12_1 TRIM12_0
+ TRIM13_5 TRIM13_4 TRIM13_3 TRIM13_2 TRIM13_1 TRIM13_0
+ TRIM14_5 TRIM14_4 TRIM14_3 TRIM14_2 TRIM14_1 TRIM14_0
+ TRIM15_5 TRIM15_4 TRIM15_3 TRIM15_2 TRIM15_1 TRIM15_0

* power-down gate, first gate on CLK
xpdinv PD_N PD VDD VSS sg13g2_inv_1
xpdgate CLK_N CLK PD_N VDD VSS sg13g2_nand2_1
xclkbuf CK CLK_N VDD VSS sg13g2_inv_4

* sampling clock and phases
xsampler VDD VSS CK PD FACTOR2 FACTOR1 FACTOR0 FIRE sampler
xphases VDD VSS CK FIRE PD SAMPLE STROBE CONNECT CAPTURE clock_phases

* references and bias
xbias VDD VSS IBIAS PD NBIAS bias
xladder VDD VSS REFP REFN PD
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8
+ TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ ladder

* front end and comparators
xth VDD VSS INP INN HOLDP HOLDN SAMPLE PD track_hold
xarray VDD VSS HOLDP HOLDN
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8
+ TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ NBIAS STROBE CONNECT
+ T1 T2 T3 T4 T5 T6 T7 T8
+ T9 T10 T11 T12 T13 T14 T15
+ TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ TRIM5_5 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM6_5 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0
+ TRIM7_5 TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0
+ TRIM8_5 TRIM8_4 TRIM8_3 TRIM8_2 TRIM8_1 TRIM8_0
+ TRIM9_5 TRIM9_4 TRIM9_3 TRIM9_2 TRIM9_1 TRIM9_0
+ TRIM10_5 TRIM10_4 TRIM10_3 TRIM10_2 TRIM10_1 TRIM10_0
+ TRIM11_5 TRIM11_4 TRIM11_3 TRIM11_2 TRIM11_1 TRIM11_0
+ TRIM12_5 TRIM12_4 TRIM12_3 TRIM12_2 TRIM12_1 TRIM12_0
+ TRIM13_5 TRIM13_4 TRIM13_3 TRIM13_2 TRIM13_1 TRIM13_0
+ TRIM14_5 TRIM14_4 TRIM14_3 TRIM14_2 TRIM14_1 TRIM14_0
+ TRIM15_5 TRIM15_4 TRIM15_3 TRIM15_2 TRIM15_1 TRIM15_0
+ comparator_array

* encoder and output registers
xencoder VDD VSS
+ T1 T2 T3 T4 T5 T6 T7 T8
+ T9 T10 T11 T12 T13 T14 T15
+ FIRE CAPTURE PD CODE3 CODE2 CODE1 CODE0 VALID encoder

* wire estimates between blocks
Cw_ck CK VSS 15f
Cw_fire FIRE VSS 10f
Cw_sample SAMPLE VSS 10f
Cw_capture CAPTURE VSS 15f
Cw_pd PD VSS 20f
* local nets of the power-down gate, a few microns each
Cw_pd_n PD_N VSS 2f
Cw_clk_n CLK_N VSS 3f
* macro pins to their blocks: input to the track-and-hold switches, references to the ladder ends, bias to its mirror
Cw_inp INP VSS 10f
Cw_inn INN VSS 10f
Cw_refp REFP VSS 10f
Cw_refn REFN VSS 10f
Cw_ibias IBIAS VSS 10f
* thermometer lines, slice column to the encoder, about 40 um each
Cw_t1 T1 VSS 5f
Cw_t2 T2 VSS 5f
Cw_t3 T3 VSS 5f
Cw_t4 T4 VSS 5f
Cw_t5 T5 VSS 5f
Cw_t6 T6 VSS 5f
Cw_t7 T7 VSS 5f
Cw_t8 T8 VSS 5f
Cw_t9 T9 VSS 5f
Cw_t10 T10 VSS 5f
Cw_t11 T11 VSS 5f
Cw_t12 T12 VSS 5f
Cw_t13 T13 VSS 5f
Cw_t14 T14 VSS 5f
Cw_t15 T15 VSS 5f
.ends flash_adc
