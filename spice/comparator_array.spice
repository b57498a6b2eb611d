.subckt comparator_array VDD VSS HOLDP HOLDN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 NBIAS STROBE CONNECT
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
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

* comparator k sits on tap pair (k, 16-k), threshold (k-8) x 25 mV
xcomp1 VDD VSS HOLDP HOLDN TAP1 TAP15 NBIAS TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 STROBE CONNECT T1 slice_comparator
xcomp2 VDD VSS HOLDP HOLDN TAP2 TAP14 NBIAS TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 STROBE CONNECT T2 slice_comparator
xcomp3 VDD VSS HOLDP HOLDN TAP3 TAP13 NBIAS TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 STROBE CONNECT T3 slice_comparator
xcomp4 VDD VSS HOLDP HOLDN TAP4 TAP12 NBIAS TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 STROBE CONNECT T4 slice_comparator
xcomp5 VDD VSS HOLDP HOLDN TAP5 TAP11 NBIAS TRIM5_5 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 STROBE CONNECT T5 slice_comparator
xcomp6 VDD VSS HOLDP HOLDN TAP6 TAP10 NBIAS TRIM6_5 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 STROBE CONNECT T6 slice_comparator
xcomp7 VDD VSS HOLDP HOLDN TAP7 TAP9 NBIAS TRIM7_5 TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0 STROBE CONNECT T7 slice_comparator
xcomp8 VDD VSS HOLDP HOLDN TAP8 TAP8 NBIAS TRIM8_5 TRIM8_4 TRIM8_3 TRIM8_2 TRIM8_1 TRIM8_0 STROBE CONNECT T8 slice_comparator
xcomp9 VDD VSS HOLDP HOLDN TAP9 TAP7 NBIAS TRIM9_5 TRIM9_4 TRIM9_3 TRIM9_2 TRIM9_1 TRIM9_0 STROBE CONNECT T9 slice_comparator
xcomp10 VDD VSS HOLDP HOLDN TAP10 TAP6 NBIAS TRIM10_5 TRIM10_4 TRIM10_3 TRIM10_2 TRIM10_1 TRIM10_0 STROBE CONNECT T10 slice_comparator
xcomp11 VDD VSS HOLDP HOLDN TAP11 TAP5 NBIAS TRIM11_5 TRIM11_4 TRIM11_3 TRIM11_2 TRIM11_1 TRIM11_0 STROBE CONNECT T11 slice_comparator
xcomp12 VDD VSS HOLDP HOLDN TAP12 TAP4 NBIAS TRIM12_5 TRIM12_4 TRIM12_3 TRIM12_2 TRIM12_1 TRIM12_0 STROBE CONNECT T12 slice_comparator
xcomp13 VDD VSS HOLDP HOLDN TAP13 TAP3 NBIAS TRIM13_5 TRIM13_4 TRIM13_3 TRIM13_2 TRIM13_1 TRIM13_0 STROBE CONNECT T13 slice_comparator
xcomp14 VDD VSS HOLDP HOLDN TAP14 TAP2 NBIAS TRIM14_5 TRIM14_4 TRIM14_3 TRIM14_2 TRIM14_1 TRIM14_0 STROBE CONNECT T14 slice_comparator
xcomp15 VDD VSS HOLDP HOLDN TAP15 TAP1 NBIAS TRIM15_5 TRIM15_4 TRIM15_3 TRIM15_2 TRIM15_1 TRIM15_0 STROBE CONNECT T15 slice_comparator

* tap wire estimates; HOLDP, HOLDN, NBIAS, STROBE and CONNECT run edge to edge through every drawn
* slice, so their column wiring is in the slice's extraction
Cw_tap1 TAP1 VSS 4f
Cw_tap2 TAP2 VSS 4f
Cw_tap3 TAP3 VSS 4f
Cw_tap4 TAP4 VSS 4f
Cw_tap5 TAP5 VSS 4f
Cw_tap6 TAP6 VSS 4f
Cw_tap7 TAP7 VSS 4f
Cw_tap8 TAP8 VSS 4f
Cw_tap9 TAP9 VSS 4f
Cw_tap10 TAP10 VSS 4f
Cw_tap11 TAP11 VSS 4f
Cw_tap12 TAP12 VSS 4f
Cw_tap13 TAP13 VSS 4f
Cw_tap14 TAP14 VSS 4f
Cw_tap15 TAP15 VSS 4f
.ends comparator_array
