v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=T1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=T2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=T3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=T4}
C {ipin.sym} -400 240 0 0 {name=p7 lab=T5}
C {ipin.sym} -400 280 0 0 {name=p8 lab=T6}
C {ipin.sym} -400 320 0 0 {name=p9 lab=T7}
C {ipin.sym} -400 360 0 0 {name=p10 lab=T8}
C {ipin.sym} -400 400 0 0 {name=p11 lab=T9}
C {ipin.sym} -400 440 0 0 {name=p12 lab=T10}
C {ipin.sym} -400 480 0 0 {name=p13 lab=T11}
C {ipin.sym} -400 520 0 0 {name=p14 lab=T12}
C {ipin.sym} -400 560 0 0 {name=p15 lab=T13}
C {ipin.sym} -400 600 0 0 {name=p16 lab=T14}
C {ipin.sym} -400 640 0 0 {name=p17 lab=T15}
C {ipin.sym} -400 680 0 0 {name=p18 lab=FIRE}
C {ipin.sym} -400 720 0 0 {name=p19 lab=SAMPLE}
C {ipin.sym} -400 760 0 0 {name=p20 lab=CAPTURE}
C {ipin.sym} -400 800 0 0 {name=p21 lab=PD}
C {opin.sym} 2000 840 0 0 {name=p22 lab=CODE3}
C {opin.sym} 2000 880 0 0 {name=p23 lab=CODE2}
C {opin.sym} 2000 920 0 0 {name=p24 lab=CODE1}
C {opin.sym} 2000 960 0 0 {name=p25 lab=CODE0}
C {opin.sym} 2000 1000 0 0 {name=p26 lab=VALID}
T {one-hot, active low} 0 -150 0 0 0.3 0.3 {}
T {code 0 needs no gate} -200 1250 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -20 0 0 {name=l27 sig_type=std_logic lab=T2}
C {lab_pin.sym} -60 20 0 0 {name=l28 sig_type=std_logic lab=T1}
C {lab_pin.sym} 60 0 0 1 {name=l29 sig_type=std_logic lab=hit1_b}
T {x1: T0 is 1} -60 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 150 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 110 0 0 {name=l30 sig_type=std_logic lab=T3}
C {lab_pin.sym} -60 150 0 0 {name=l31 sig_type=std_logic lab=T1}
C {lab_pin.sym} -60 190 0 0 {name=l32 sig_type=std_logic lab=T2}
C {lab_pin.sym} 60 150 0 1 {name=l33 sig_type=std_logic lab=hit2_b}
T {x2: minimum size} -60 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 300 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 260 0 0 {name=l34 sig_type=std_logic lab=T4}
C {lab_pin.sym} -60 300 0 0 {name=l35 sig_type=std_logic lab=T2}
C {lab_pin.sym} -60 340 0 0 {name=l36 sig_type=std_logic lab=T3}
C {lab_pin.sym} 60 300 0 1 {name=l37 sig_type=std_logic lab=hit3_b}
T {x3: minimum size} -60 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 450 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 410 0 0 {name=l38 sig_type=std_logic lab=T5}
C {lab_pin.sym} -60 450 0 0 {name=l39 sig_type=std_logic lab=T3}
C {lab_pin.sym} -60 490 0 0 {name=l40 sig_type=std_logic lab=T4}
C {lab_pin.sym} 60 450 0 1 {name=l41 sig_type=std_logic lab=hit4_b}
T {x4: minimum size} -60 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 600 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 560 0 0 {name=l42 sig_type=std_logic lab=T6}
C {lab_pin.sym} -60 600 0 0 {name=l43 sig_type=std_logic lab=T4}
C {lab_pin.sym} -60 640 0 0 {name=l44 sig_type=std_logic lab=T5}
C {lab_pin.sym} 60 600 0 1 {name=l45 sig_type=std_logic lab=hit5_b}
T {x5: minimum size} -60 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 750 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 710 0 0 {name=l46 sig_type=std_logic lab=T7}
C {lab_pin.sym} -60 750 0 0 {name=l47 sig_type=std_logic lab=T5}
C {lab_pin.sym} -60 790 0 0 {name=l48 sig_type=std_logic lab=T6}
C {lab_pin.sym} 60 750 0 1 {name=l49 sig_type=std_logic lab=hit6_b}
T {x6: minimum size} -60 820 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 900 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 860 0 0 {name=l50 sig_type=std_logic lab=T8}
C {lab_pin.sym} -60 900 0 0 {name=l51 sig_type=std_logic lab=T6}
C {lab_pin.sym} -60 940 0 0 {name=l52 sig_type=std_logic lab=T7}
C {lab_pin.sym} 60 900 0 1 {name=l53 sig_type=std_logic lab=hit7_b}
T {x7: minimum size} -60 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1050 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1010 0 0 {name=l54 sig_type=std_logic lab=T9}
C {lab_pin.sym} -60 1050 0 0 {name=l55 sig_type=std_logic lab=T7}
C {lab_pin.sym} -60 1090 0 0 {name=l56 sig_type=std_logic lab=T8}
C {lab_pin.sym} 60 1050 0 1 {name=l57 sig_type=std_logic lab=hit8_b}
T {x8: minimum size} -60 1120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1200 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1160 0 0 {name=l58 sig_type=std_logic lab=T10}
C {lab_pin.sym} -60 1200 0 0 {name=l59 sig_type=std_logic lab=T8}
C {lab_pin.sym} -60 1240 0 0 {name=l60 sig_type=std_logic lab=T9}
C {lab_pin.sym} 60 1200 0 1 {name=l61 sig_type=std_logic lab=hit9_b}
T {x9: minimum size} -60 1270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1350 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1310 0 0 {name=l62 sig_type=std_logic lab=T11}
C {lab_pin.sym} -60 1350 0 0 {name=l63 sig_type=std_logic lab=T9}
C {lab_pin.sym} -60 1390 0 0 {name=l64 sig_type=std_logic lab=T10}
C {lab_pin.sym} 60 1350 0 1 {name=l65 sig_type=std_logic lab=hit10_b}
T {x10: minimum size} -60 1420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1500 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1460 0 0 {name=l66 sig_type=std_logic lab=T12}
C {lab_pin.sym} -60 1500 0 0 {name=l67 sig_type=std_logic lab=T10}
C {lab_pin.sym} -60 1540 0 0 {name=l68 sig_type=std_logic lab=T11}
C {lab_pin.sym} 60 1500 0 1 {name=l69 sig_type=std_logic lab=hit11_b}
T {x11: minimum size} -60 1570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1650 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1610 0 0 {name=l70 sig_type=std_logic lab=T13}
C {lab_pin.sym} -60 1650 0 0 {name=l71 sig_type=std_logic lab=T11}
C {lab_pin.sym} -60 1690 0 0 {name=l72 sig_type=std_logic lab=T12}
C {lab_pin.sym} 60 1650 0 1 {name=l73 sig_type=std_logic lab=hit12_b}
T {x12: minimum size} -60 1720 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1800 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1760 0 0 {name=l74 sig_type=std_logic lab=T14}
C {lab_pin.sym} -60 1800 0 0 {name=l75 sig_type=std_logic lab=T12}
C {lab_pin.sym} -60 1840 0 0 {name=l76 sig_type=std_logic lab=T13}
C {lab_pin.sym} 60 1800 0 1 {name=l77 sig_type=std_logic lab=hit13_b}
T {x13: minimum size} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1950 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1910 0 0 {name=l78 sig_type=std_logic lab=T15}
C {lab_pin.sym} -60 1950 0 0 {name=l79 sig_type=std_logic lab=T13}
C {lab_pin.sym} -60 1990 0 0 {name=l80 sig_type=std_logic lab=T14}
C {lab_pin.sym} 60 1950 0 1 {name=l81 sig_type=std_logic lab=hit14_b}
T {x14: minimum size} -60 2020 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 2100 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 2080 0 0 {name=l82 sig_type=std_logic lab=T14}
C {lab_pin.sym} -60 2120 0 0 {name=l83 sig_type=std_logic lab=T15}
C {lab_pin.sym} 60 2100 0 1 {name=l84 sig_type=std_logic lab=hit15_b}
T {x15: T16 is 0} -60 2170 0 0 0.2 0.2 {}
T {one-hot to binary} 400 -150 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 400 0 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 -60 0 0 {name=l85 sig_type=std_logic lab=hit1_b}
C {lab_pin.sym} 340 -20 0 0 {name=l86 sig_type=std_logic lab=hit3_b}
C {lab_pin.sym} 340 20 0 0 {name=l87 sig_type=std_logic lab=hit5_b}
C {lab_pin.sym} 340 60 0 0 {name=l88 sig_type=std_logic lab=hit7_b}
C {lab_pin.sym} 460 0 0 1 {name=l89 sig_type=std_logic lab=code0_a}
T {x16: minimum size} 340 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 400 150 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 90 0 0 {name=l90 sig_type=std_logic lab=hit9_b}
C {lab_pin.sym} 340 130 0 0 {name=l91 sig_type=std_logic lab=hit11_b}
C {lab_pin.sym} 340 170 0 0 {name=l92 sig_type=std_logic lab=hit13_b}
C {lab_pin.sym} 340 210 0 0 {name=l93 sig_type=std_logic lab=hit15_b}
C {lab_pin.sym} 460 150 0 1 {name=l94 sig_type=std_logic lab=code0_b}
T {x17: minimum size} 340 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 700 75 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 55 0 0 {name=l95 sig_type=std_logic lab=code0_a}
C {lab_pin.sym} 640 95 0 0 {name=l96 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 760 75 0 1 {name=l97 sig_type=std_logic lab=code0_d}
T {x18: drives one flip-flop} 640 145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 400 300 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 240 0 0 {name=l98 sig_type=std_logic lab=hit2_b}
C {lab_pin.sym} 340 280 0 0 {name=l99 sig_type=std_logic lab=hit3_b}
C {lab_pin.sym} 340 320 0 0 {name=l100 sig_type=std_logic lab=hit6_b}
C {lab_pin.sym} 340 360 0 0 {name=l101 sig_type=std_logic lab=hit7_b}
C {lab_pin.sym} 460 300 0 1 {name=l102 sig_type=std_logic lab=code1_a}
T {x19: minimum size} 340 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 400 450 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 390 0 0 {name=l103 sig_type=std_logic lab=hit10_b}
C {lab_pin.sym} 340 430 0 0 {name=l104 sig_type=std_logic lab=hit11_b}
C {lab_pin.sym} 340 470 0 0 {name=l105 sig_type=std_logic lab=hit14_b}
C {lab_pin.sym} 340 510 0 0 {name=l106 sig_type=std_logic lab=hit15_b}
C {lab_pin.sym} 460 450 0 1 {name=l107 sig_type=std_logic lab=code1_b}
T {x20: minimum size} 340 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 700 375 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 355 0 0 {name=l108 sig_type=std_logic lab=code1_a}
C {lab_pin.sym} 640 395 0 0 {name=l109 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 760 375 0 1 {name=l110 sig_type=std_logic lab=code1_d}
T {x21: drives one flip-flop} 640 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 400 600 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 540 0 0 {name=l111 sig_type=std_logic lab=hit4_b}
C {lab_pin.sym} 340 580 0 0 {name=l112 sig_type=std_logic lab=hit5_b}
C {lab_pin.sym} 340 620 0 0 {name=l113 sig_type=std_logic lab=hit6_b}
C {lab_pin.sym} 340 660 0 0 {name=l114 sig_type=std_logic lab=hit7_b}
C {lab_pin.sym} 460 600 0 1 {name=l115 sig_type=std_logic lab=code2_a}
T {x22: minimum size} 340 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 400 750 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 690 0 0 {name=l116 sig_type=std_logic lab=hit12_b}
C {lab_pin.sym} 340 730 0 0 {name=l117 sig_type=std_logic lab=hit13_b}
C {lab_pin.sym} 340 770 0 0 {name=l118 sig_type=std_logic lab=hit14_b}
C {lab_pin.sym} 340 810 0 0 {name=l119 sig_type=std_logic lab=hit15_b}
C {lab_pin.sym} 460 750 0 1 {name=l120 sig_type=std_logic lab=code2_b}
T {x23: minimum size} 340 820 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 700 675 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 655 0 0 {name=l121 sig_type=std_logic lab=code2_a}
C {lab_pin.sym} 640 695 0 0 {name=l122 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 760 675 0 1 {name=l123 sig_type=std_logic lab=code2_d}
T {x24: drives one flip-flop} 640 745 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 400 900 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 840 0 0 {name=l124 sig_type=std_logic lab=hit8_b}
C {lab_pin.sym} 340 880 0 0 {name=l125 sig_type=std_logic lab=hit9_b}
C {lab_pin.sym} 340 920 0 0 {name=l126 sig_type=std_logic lab=hit10_b}
C {lab_pin.sym} 340 960 0 0 {name=l127 sig_type=std_logic lab=hit11_b}
C {lab_pin.sym} 460 900 0 1 {name=l128 sig_type=std_logic lab=code3_a}
T {x25: minimum size} 340 970 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 400 1050 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 990 0 0 {name=l129 sig_type=std_logic lab=hit12_b}
C {lab_pin.sym} 340 1030 0 0 {name=l130 sig_type=std_logic lab=hit13_b}
C {lab_pin.sym} 340 1070 0 0 {name=l131 sig_type=std_logic lab=hit14_b}
C {lab_pin.sym} 340 1110 0 0 {name=l132 sig_type=std_logic lab=hit15_b}
C {lab_pin.sym} 460 1050 0 1 {name=l133 sig_type=std_logic lab=code3_b}
T {x26: minimum size} 340 1120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 700 975 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 955 0 0 {name=l134 sig_type=std_logic lab=code3_a}
C {lab_pin.sym} 640 995 0 0 {name=l135 sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 760 975 0 1 {name=l136 sig_type=std_logic lab=code3_d}
T {x27: drives one flip-flop} 640 1045 0 0 0.2 0.2 {}
T {registers} 1100 -150 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 0 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 0 0 0 {name=l137 sig_type=std_logic lab=CAPTURE}
C {lab_pin.sym} 1140 0 0 1 {name=l138 sig_type=std_logic lab=capture_b}
T {x28: x2 for six clock pins} 1040 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 150 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 150 0 0 {name=l139 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1140 150 0 1 {name=l140 sig_type=std_logic lab=pd_b}
T {x29: minimum size} 1040 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1450 0 0 0 {name=x30 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -20 0 0 {name=l141 sig_type=std_logic lab=capture_b}
C {lab_pin.sym} 1360 0 0 0 {name=l142 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1360 20 0 0 {name=l143 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1540 -20 0 1 {name=l144 sig_type=std_logic lab=fire_held}
C {lab_pin.sym} 1540 0 0 1 {name=l145 sig_type=std_logic lab=fire_held_b}
T {x30: fire held from the sampling edge} 1390 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1450 150 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 130 0 0 {name=l146 sig_type=std_logic lab=capture_b}
C {lab_pin.sym} 1360 150 0 0 {name=l147 sig_type=std_logic lab=fire_held}
C {lab_pin.sym} 1360 170 0 0 {name=l148 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1540 130 0 1 {name=l149 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 1540 150 0 1 {name=l150 sig_type=std_logic lab=valid_b}
T {x31: loads on the falling CAPTURE edge} 1390 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1450 300 0 0 {name=x32 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 280 0 0 {name=l151 sig_type=std_logic lab=capture_b}
C {lab_pin.sym} 1360 300 0 0 {name=l152 sig_type=std_logic lab=code3_d}
C {lab_pin.sym} 1360 320 0 0 {name=l153 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1540 280 0 1 {name=l154 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1540 300 0 1 {name=l155 sig_type=std_logic lab=code3_b_out}
T {x32: loads on the falling CAPTURE edge} 1390 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1450 450 0 0 {name=x33 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 430 0 0 {name=l156 sig_type=std_logic lab=capture_b}
C {lab_pin.sym} 1360 450 0 0 {name=l157 sig_type=std_logic lab=code2_d}
C {lab_pin.sym} 1360 470 0 0 {name=l158 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1540 430 0 1 {name=l159 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1540 450 0 1 {name=l160 sig_type=std_logic lab=code2_b_out}
T {x33: loads on the falling CAPTURE edge} 1390 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1450 600 0 0 {name=x34 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 580 0 0 {name=l161 sig_type=std_logic lab=capture_b}
C {lab_pin.sym} 1360 600 0 0 {name=l162 sig_type=std_logic lab=code1_d}
C {lab_pin.sym} 1360 620 0 0 {name=l163 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1540 580 0 1 {name=l164 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 1540 600 0 1 {name=l165 sig_type=std_logic lab=code1_b_out}
T {x34: loads on the falling CAPTURE edge} 1390 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1450 750 0 0 {name=x35 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 730 0 0 {name=l166 sig_type=std_logic lab=capture_b}
C {lab_pin.sym} 1360 750 0 0 {name=l167 sig_type=std_logic lab=code0_d}
C {lab_pin.sym} 1360 770 0 0 {name=l168 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1540 730 0 1 {name=l169 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 1540 750 0 1 {name=l170 sig_type=std_logic lab=code0_b_out}
T {x35: loads on the falling CAPTURE edge} 1390 820 0 0 0.2 0.2 {}
T {SAMPLE is not used} 1100 1100 0 0 0.3 0.3 {}
T {wire estimates} 2300 -150 0 0 0.3 0.3 {}
C {capa.sym} 2300 0 0 0 {name=C171 m=1 value=5f}
C {lab_pin.sym} 2300 -30 0 0 {name=l172 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2300 30 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {capa.sym} 2380 0 0 0 {name=C174 m=1 value=5f}
C {lab_pin.sym} 2380 -30 0 0 {name=l175 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2380 30 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {capa.sym} 2460 0 0 0 {name=C177 m=1 value=5f}
C {lab_pin.sym} 2460 -30 0 0 {name=l178 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2460 30 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {capa.sym} 2540 0 0 0 {name=C180 m=1 value=5f}
C {lab_pin.sym} 2540 -30 0 0 {name=l181 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2540 30 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {capa.sym} 2620 0 0 0 {name=C183 m=1 value=5f}
C {lab_pin.sym} 2620 -30 0 0 {name=l184 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2620 30 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {capa.sym} 2700 0 0 0 {name=C186 m=1 value=5f}
C {lab_pin.sym} 2700 -30 0 0 {name=l187 sig_type=std_logic lab=T6}
C {lab_pin.sym} 2700 30 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {capa.sym} 2780 0 0 0 {name=C189 m=1 value=5f}
C {lab_pin.sym} 2780 -30 0 0 {name=l190 sig_type=std_logic lab=T7}
C {lab_pin.sym} 2780 30 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {capa.sym} 2860 0 0 0 {name=C192 m=1 value=5f}
C {lab_pin.sym} 2860 -30 0 0 {name=l193 sig_type=std_logic lab=T8}
C {lab_pin.sym} 2860 30 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {capa.sym} 2940 0 0 0 {name=C195 m=1 value=5f}
C {lab_pin.sym} 2940 -30 0 0 {name=l196 sig_type=std_logic lab=T9}
C {lab_pin.sym} 2940 30 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {capa.sym} 3020 0 0 0 {name=C198 m=1 value=5f}
C {lab_pin.sym} 3020 -30 0 0 {name=l199 sig_type=std_logic lab=T10}
C {lab_pin.sym} 3020 30 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {capa.sym} 2300 150 0 0 {name=C201 m=1 value=5f}
C {lab_pin.sym} 2300 120 0 0 {name=l202 sig_type=std_logic lab=T11}
C {lab_pin.sym} 2300 180 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {capa.sym} 2380 150 0 0 {name=C204 m=1 value=5f}
C {lab_pin.sym} 2380 120 0 0 {name=l205 sig_type=std_logic lab=T12}
C {lab_pin.sym} 2380 180 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {capa.sym} 2460 150 0 0 {name=C207 m=1 value=5f}
C {lab_pin.sym} 2460 120 0 0 {name=l208 sig_type=std_logic lab=T13}
C {lab_pin.sym} 2460 180 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {capa.sym} 2540 150 0 0 {name=C210 m=1 value=5f}
C {lab_pin.sym} 2540 120 0 0 {name=l211 sig_type=std_logic lab=T14}
C {lab_pin.sym} 2540 180 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {capa.sym} 2620 150 0 0 {name=C213 m=1 value=5f}
C {lab_pin.sym} 2620 120 0 0 {name=l214 sig_type=std_logic lab=T15}
C {lab_pin.sym} 2620 180 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {capa.sym} 2700 150 0 0 {name=C216 m=1 value=2f}
C {lab_pin.sym} 2700 120 0 0 {name=l217 sig_type=std_logic lab=hit1_b}
C {lab_pin.sym} 2700 180 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {capa.sym} 2780 150 0 0 {name=C219 m=1 value=2f}
C {lab_pin.sym} 2780 120 0 0 {name=l220 sig_type=std_logic lab=hit2_b}
C {lab_pin.sym} 2780 180 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {capa.sym} 2860 150 0 0 {name=C222 m=1 value=2f}
C {lab_pin.sym} 2860 120 0 0 {name=l223 sig_type=std_logic lab=hit3_b}
C {lab_pin.sym} 2860 180 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {capa.sym} 2940 150 0 0 {name=C225 m=1 value=2f}
C {lab_pin.sym} 2940 120 0 0 {name=l226 sig_type=std_logic lab=hit4_b}
C {lab_pin.sym} 2940 180 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {capa.sym} 3020 150 0 0 {name=C228 m=1 value=2f}
C {lab_pin.sym} 3020 120 0 0 {name=l229 sig_type=std_logic lab=hit5_b}
C {lab_pin.sym} 3020 180 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {capa.sym} 2300 300 0 0 {name=C231 m=1 value=2f}
C {lab_pin.sym} 2300 270 0 0 {name=l232 sig_type=std_logic lab=hit6_b}
C {lab_pin.sym} 2300 330 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {capa.sym} 2380 300 0 0 {name=C234 m=1 value=2f}
C {lab_pin.sym} 2380 270 0 0 {name=l235 sig_type=std_logic lab=hit7_b}
C {lab_pin.sym} 2380 330 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {capa.sym} 2460 300 0 0 {name=C237 m=1 value=2f}
C {lab_pin.sym} 2460 270 0 0 {name=l238 sig_type=std_logic lab=hit8_b}
C {lab_pin.sym} 2460 330 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {capa.sym} 2540 300 0 0 {name=C240 m=1 value=2f}
C {lab_pin.sym} 2540 270 0 0 {name=l241 sig_type=std_logic lab=hit9_b}
C {lab_pin.sym} 2540 330 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {capa.sym} 2620 300 0 0 {name=C243 m=1 value=2f}
C {lab_pin.sym} 2620 270 0 0 {name=l244 sig_type=std_logic lab=hit10_b}
C {lab_pin.sym} 2620 330 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {capa.sym} 2700 300 0 0 {name=C246 m=1 value=2f}
C {lab_pin.sym} 2700 270 0 0 {name=l247 sig_type=std_logic lab=hit11_b}
C {lab_pin.sym} 2700 330 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {capa.sym} 2780 300 0 0 {name=C249 m=1 value=2f}
C {lab_pin.sym} 2780 270 0 0 {name=l250 sig_type=std_logic lab=hit12_b}
C {lab_pin.sym} 2780 330 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {capa.sym} 2860 300 0 0 {name=C252 m=1 value=2f}
C {lab_pin.sym} 2860 270 0 0 {name=l253 sig_type=std_logic lab=hit13_b}
C {lab_pin.sym} 2860 330 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {capa.sym} 2940 300 0 0 {name=C255 m=1 value=2f}
C {lab_pin.sym} 2940 270 0 0 {name=l256 sig_type=std_logic lab=hit14_b}
C {lab_pin.sym} 2940 330 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {capa.sym} 3020 300 0 0 {name=C258 m=1 value=2f}
C {lab_pin.sym} 3020 270 0 0 {name=l259 sig_type=std_logic lab=hit15_b}
C {lab_pin.sym} 3020 330 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {capa.sym} 2300 450 0 0 {name=C261 m=1 value=1f}
C {lab_pin.sym} 2300 420 0 0 {name=l262 sig_type=std_logic lab=code0_a}
C {lab_pin.sym} 2300 480 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {capa.sym} 2380 450 0 0 {name=C264 m=1 value=1f}
C {lab_pin.sym} 2380 420 0 0 {name=l265 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 2380 480 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {capa.sym} 2460 450 0 0 {name=C267 m=1 value=1f}
C {lab_pin.sym} 2460 420 0 0 {name=l268 sig_type=std_logic lab=code1_a}
C {lab_pin.sym} 2460 480 0 0 {name=l269 sig_type=std_logic lab=VSS}
C {capa.sym} 2540 450 0 0 {name=C270 m=1 value=1f}
C {lab_pin.sym} 2540 420 0 0 {name=l271 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 2540 480 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {capa.sym} 2620 450 0 0 {name=C273 m=1 value=1f}
C {lab_pin.sym} 2620 420 0 0 {name=l274 sig_type=std_logic lab=code2_a}
C {lab_pin.sym} 2620 480 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {capa.sym} 2700 450 0 0 {name=C276 m=1 value=1f}
C {lab_pin.sym} 2700 420 0 0 {name=l277 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 2700 480 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {capa.sym} 2780 450 0 0 {name=C279 m=1 value=1f}
C {lab_pin.sym} 2780 420 0 0 {name=l280 sig_type=std_logic lab=code3_a}
C {lab_pin.sym} 2780 480 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {capa.sym} 2860 450 0 0 {name=C282 m=1 value=1f}
C {lab_pin.sym} 2860 420 0 0 {name=l283 sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 2860 480 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {capa.sym} 2940 450 0 0 {name=C285 m=1 value=2f}
C {lab_pin.sym} 2940 420 0 0 {name=l286 sig_type=std_logic lab=code0_d}
C {lab_pin.sym} 2940 480 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {capa.sym} 3020 450 0 0 {name=C288 m=1 value=2f}
C {lab_pin.sym} 3020 420 0 0 {name=l289 sig_type=std_logic lab=code1_d}
C {lab_pin.sym} 3020 480 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {capa.sym} 2300 600 0 0 {name=C291 m=1 value=2f}
C {lab_pin.sym} 2300 570 0 0 {name=l292 sig_type=std_logic lab=code2_d}
C {lab_pin.sym} 2300 630 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {capa.sym} 2380 600 0 0 {name=C294 m=1 value=2f}
C {lab_pin.sym} 2380 570 0 0 {name=l295 sig_type=std_logic lab=code3_d}
C {lab_pin.sym} 2380 630 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {capa.sym} 2460 600 0 0 {name=C297 m=1 value=5f}
C {lab_pin.sym} 2460 570 0 0 {name=l298 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 2460 630 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {capa.sym} 2540 600 0 0 {name=C300 m=1 value=5f}
C {lab_pin.sym} 2540 570 0 0 {name=l301 sig_type=std_logic lab=CAPTURE}
C {lab_pin.sym} 2540 630 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {capa.sym} 2620 600 0 0 {name=C303 m=1 value=5f}
C {lab_pin.sym} 2620 570 0 0 {name=l304 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2620 630 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {capa.sym} 2700 600 0 0 {name=C306 m=1 value=4f}
C {lab_pin.sym} 2700 570 0 0 {name=l307 sig_type=std_logic lab=capture_b}
C {lab_pin.sym} 2700 630 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {capa.sym} 2780 600 0 0 {name=C309 m=1 value=4f}
C {lab_pin.sym} 2780 570 0 0 {name=l310 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2780 630 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {capa.sym} 2860 600 0 0 {name=C312 m=1 value=1f}
C {lab_pin.sym} 2860 570 0 0 {name=l313 sig_type=std_logic lab=fire_held}
C {lab_pin.sym} 2860 630 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {capa.sym} 2940 600 0 0 {name=C315 m=1 value=5f}
C {lab_pin.sym} 2940 570 0 0 {name=l316 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 2940 630 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {capa.sym} 3020 600 0 0 {name=C318 m=1 value=5f}
C {lab_pin.sym} 3020 570 0 0 {name=l319 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 3020 630 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {capa.sym} 2300 750 0 0 {name=C321 m=1 value=5f}
C {lab_pin.sym} 2300 720 0 0 {name=l322 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 2300 780 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {capa.sym} 2380 750 0 0 {name=C324 m=1 value=5f}
C {lab_pin.sym} 2380 720 0 0 {name=l325 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 2380 780 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {capa.sym} 2460 750 0 0 {name=C327 m=1 value=5f}
C {lab_pin.sym} 2460 720 0 0 {name=l328 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2460 780 0 0 {name=l329 sig_type=std_logic lab=VSS}
