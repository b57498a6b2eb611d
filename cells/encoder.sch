v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
T {three-input bubble correction, hit k = T(k) and T(k-1) and not T(k+1), active low} -400 60 0 0 0.3 0.3 {}
C {ipin.sym} -400 200 0 0 {name=p2 lab=T1}
C {ipin.sym} -400 360 0 0 {name=p3 lab=T2}
C {ipin.sym} -400 520 0 0 {name=p4 lab=T3}
C {ipin.sym} -400 680 0 0 {name=p5 lab=T4}
C {ipin.sym} -400 840 0 0 {name=p6 lab=T5}
C {ipin.sym} -400 1000 0 0 {name=p7 lab=T6}
C {ipin.sym} -400 1160 0 0 {name=p8 lab=T7}
C {ipin.sym} -400 1320 0 0 {name=p9 lab=T8}
C {ipin.sym} -400 1480 0 0 {name=p10 lab=T9}
C {ipin.sym} -400 1640 0 0 {name=p11 lab=T10}
C {ipin.sym} -400 1800 0 0 {name=p12 lab=T11}
C {ipin.sym} -400 1960 0 0 {name=p13 lab=T12}
C {ipin.sym} -400 2120 0 0 {name=p14 lab=T13}
C {ipin.sym} -400 2280 0 0 {name=p15 lab=T14}
C {ipin.sym} -400 2440 0 0 {name=p16 lab=T15}
N -400 200 -60 200 {lab=T1}
N -400 360 -60 360 {lab=T2}
N -400 520 -60 520 {lab=T3}
N -400 680 -60 680 {lab=T4}
N -400 840 -60 840 {lab=T5}
N -400 1000 -60 1000 {lab=T6}
N -400 1160 -60 1160 {lab=T7}
N -400 1320 -60 1320 {lab=T8}
N -400 1480 -60 1480 {lab=T9}
N -400 1640 -60 1640 {lab=T10}
N -400 1800 -60 1800 {lab=T11}
N -400 1960 -60 1960 {lab=T12}
N -400 2120 -60 2120 {lab=T13}
N -400 2280 -60 2280 {lab=T14}
N -400 2440 -60 2440 {lab=T15}
N -200 200 -200 320 {lab=T1}
N -200 320 -60 320 {lab=T1}
N -200 360 -200 480 {lab=T2}
N -200 480 -60 480 {lab=T2}
N -200 520 -200 640 {lab=T3}
N -200 640 -60 640 {lab=T3}
N -200 680 -200 800 {lab=T4}
N -200 800 -60 800 {lab=T4}
N -200 840 -200 960 {lab=T5}
N -200 960 -60 960 {lab=T5}
N -200 1000 -200 1120 {lab=T6}
N -200 1120 -60 1120 {lab=T6}
N -200 1160 -200 1280 {lab=T7}
N -200 1280 -60 1280 {lab=T7}
N -200 1320 -200 1440 {lab=T8}
N -200 1440 -60 1440 {lab=T8}
N -200 1480 -200 1600 {lab=T9}
N -200 1600 -60 1600 {lab=T9}
N -200 1640 -200 1760 {lab=T10}
N -200 1760 -60 1760 {lab=T10}
N -200 1800 -200 1920 {lab=T11}
N -200 1920 -60 1920 {lab=T11}
N -200 1960 -200 2080 {lab=T12}
N -200 2080 -60 2080 {lab=T12}
N -200 2120 -200 2240 {lab=T13}
N -200 2240 -60 2240 {lab=T13}
N -200 2280 -200 2400 {lab=T14}
N -200 2400 -60 2400 {lab=T14}
N -120 360 -120 120 {lab=T2}
N -120 120 -60 120 {lab=T2}
N -140 520 -140 280 {lab=T3}
N -140 280 -60 280 {lab=T3}
N -120 680 -120 440 {lab=T4}
N -120 440 -60 440 {lab=T4}
N -140 840 -140 600 {lab=T5}
N -140 600 -60 600 {lab=T5}
N -120 1000 -120 760 {lab=T6}
N -120 760 -60 760 {lab=T6}
N -140 1160 -140 920 {lab=T7}
N -140 920 -60 920 {lab=T7}
N -120 1320 -120 1080 {lab=T8}
N -120 1080 -60 1080 {lab=T8}
N -140 1480 -140 1240 {lab=T9}
N -140 1240 -60 1240 {lab=T9}
N -120 1640 -120 1400 {lab=T10}
N -120 1400 -60 1400 {lab=T10}
N -140 1800 -140 1560 {lab=T11}
N -140 1560 -60 1560 {lab=T11}
N -120 1960 -120 1720 {lab=T12}
N -120 1720 -60 1720 {lab=T12}
N -140 2120 -140 1880 {lab=T13}
N -140 1880 -60 1880 {lab=T13}
N -120 2280 -120 2040 {lab=T14}
N -120 2040 -60 2040 {lab=T14}
N -140 2440 -140 2200 {lab=T15}
N -140 2200 -60 2200 {lab=T15}
N -100 160 -60 160 {lab=VDD}
C {lab_pin.sym} -100 160 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -100 2360 -60 2360 {lab=VSS}
C {lab_pin.sym} -100 2360 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {T0 is 1} -180 140 0 0 0.2 0.2 {}
T {T16 is 0} -180 2340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 160 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 320 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 480 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 640 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 800 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 960 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1120 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1280 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1440 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1600 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1760 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 1920 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 2080 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 2240 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 0 2400 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {x1 to x15: minimum size, each T line drives three of them} 60 2480 0 0 0.2 0.2 {}
N 60 160 140 160 {lab=hit1_b}
C {lab_pin.sym} 140 160 0 1 {name=l3 sig_type=std_logic lab=hit1_b}
N 60 320 140 320 {lab=hit2_b}
C {lab_pin.sym} 140 320 0 1 {name=l4 sig_type=std_logic lab=hit2_b}
N 60 480 140 480 {lab=hit3_b}
C {lab_pin.sym} 140 480 0 1 {name=l5 sig_type=std_logic lab=hit3_b}
N 60 640 140 640 {lab=hit4_b}
C {lab_pin.sym} 140 640 0 1 {name=l6 sig_type=std_logic lab=hit4_b}
N 60 800 140 800 {lab=hit5_b}
C {lab_pin.sym} 140 800 0 1 {name=l7 sig_type=std_logic lab=hit5_b}
N 60 960 140 960 {lab=hit6_b}
C {lab_pin.sym} 140 960 0 1 {name=l8 sig_type=std_logic lab=hit6_b}
N 60 1120 140 1120 {lab=hit7_b}
C {lab_pin.sym} 140 1120 0 1 {name=l9 sig_type=std_logic lab=hit7_b}
N 60 1280 140 1280 {lab=hit8_b}
C {lab_pin.sym} 140 1280 0 1 {name=l10 sig_type=std_logic lab=hit8_b}
N 60 1440 140 1440 {lab=hit9_b}
C {lab_pin.sym} 140 1440 0 1 {name=l11 sig_type=std_logic lab=hit9_b}
N 60 1600 140 1600 {lab=hit10_b}
C {lab_pin.sym} 140 1600 0 1 {name=l12 sig_type=std_logic lab=hit10_b}
N 60 1760 140 1760 {lab=hit11_b}
C {lab_pin.sym} 140 1760 0 1 {name=l13 sig_type=std_logic lab=hit11_b}
N 60 1920 140 1920 {lab=hit12_b}
C {lab_pin.sym} 140 1920 0 1 {name=l14 sig_type=std_logic lab=hit12_b}
N 60 2080 140 2080 {lab=hit13_b}
C {lab_pin.sym} 140 2080 0 1 {name=l15 sig_type=std_logic lab=hit13_b}
N 60 2240 140 2240 {lab=hit14_b}
C {lab_pin.sym} 140 2240 0 1 {name=l16 sig_type=std_logic lab=hit14_b}
N 60 2400 140 2400 {lab=hit15_b}
C {lab_pin.sym} 140 2400 0 1 {name=l17 sig_type=std_logic lab=hit15_b}
T {one-hot to binary: each bit ORs eight hits} 500 40 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 600 160 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 100 0 0 {name=l18 sig_type=std_logic lab=hit8_b}
C {lab_pin.sym} 540 140 0 0 {name=l19 sig_type=std_logic lab=hit9_b}
C {lab_pin.sym} 540 180 0 0 {name=l20 sig_type=std_logic lab=hit10_b}
C {lab_pin.sym} 540 220 0 0 {name=l21 sig_type=std_logic lab=hit11_b}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 600 320 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 260 0 0 {name=l22 sig_type=std_logic lab=hit12_b}
C {lab_pin.sym} 540 300 0 0 {name=l23 sig_type=std_logic lab=hit13_b}
C {lab_pin.sym} 540 340 0 0 {name=l24 sig_type=std_logic lab=hit14_b}
C {lab_pin.sym} 540 380 0 0 {name=l25 sig_type=std_logic lab=hit15_b}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 850 240 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 660 160 720 160 {lab=code3_a}
N 720 160 720 220 {lab=code3_a}
N 720 220 790 220 {lab=code3_a}
C {lab_wire.sym} 690 160 0 0 {name=l26 sig_type=std_logic lab=code3_a}
N 660 320 740 320 {lab=code3_b}
N 740 320 740 260 {lab=code3_b}
N 740 260 790 260 {lab=code3_b}
C {lab_wire.sym} 690 320 0 0 {name=l27 sig_type=std_logic lab=code3_b}
N 910 240 1060 240 {lab=code3_d}
C {lab_wire.sym} 950 240 0 0 {name=l28 sig_type=std_logic lab=code3_d}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 600 560 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 500 0 0 {name=l29 sig_type=std_logic lab=hit4_b}
C {lab_pin.sym} 540 540 0 0 {name=l30 sig_type=std_logic lab=hit5_b}
C {lab_pin.sym} 540 580 0 0 {name=l31 sig_type=std_logic lab=hit6_b}
C {lab_pin.sym} 540 620 0 0 {name=l32 sig_type=std_logic lab=hit7_b}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 600 720 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 660 0 0 {name=l33 sig_type=std_logic lab=hit12_b}
C {lab_pin.sym} 540 700 0 0 {name=l34 sig_type=std_logic lab=hit13_b}
C {lab_pin.sym} 540 740 0 0 {name=l35 sig_type=std_logic lab=hit14_b}
C {lab_pin.sym} 540 780 0 0 {name=l36 sig_type=std_logic lab=hit15_b}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 850 640 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 660 560 720 560 {lab=code2_a}
N 720 560 720 620 {lab=code2_a}
N 720 620 790 620 {lab=code2_a}
C {lab_wire.sym} 690 560 0 0 {name=l37 sig_type=std_logic lab=code2_a}
N 660 720 740 720 {lab=code2_b}
N 740 720 740 660 {lab=code2_b}
N 740 660 790 660 {lab=code2_b}
C {lab_wire.sym} 690 720 0 0 {name=l38 sig_type=std_logic lab=code2_b}
N 910 640 1060 640 {lab=code2_d}
C {lab_wire.sym} 950 640 0 0 {name=l39 sig_type=std_logic lab=code2_d}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 600 960 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 900 0 0 {name=l40 sig_type=std_logic lab=hit2_b}
C {lab_pin.sym} 540 940 0 0 {name=l41 sig_type=std_logic lab=hit3_b}
C {lab_pin.sym} 540 980 0 0 {name=l42 sig_type=std_logic lab=hit6_b}
C {lab_pin.sym} 540 1020 0 0 {name=l43 sig_type=std_logic lab=hit7_b}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 600 1120 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 1060 0 0 {name=l44 sig_type=std_logic lab=hit10_b}
C {lab_pin.sym} 540 1100 0 0 {name=l45 sig_type=std_logic lab=hit11_b}
C {lab_pin.sym} 540 1140 0 0 {name=l46 sig_type=std_logic lab=hit14_b}
C {lab_pin.sym} 540 1180 0 0 {name=l47 sig_type=std_logic lab=hit15_b}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 850 1040 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 660 960 720 960 {lab=code1_a}
N 720 960 720 1020 {lab=code1_a}
N 720 1020 790 1020 {lab=code1_a}
C {lab_wire.sym} 690 960 0 0 {name=l48 sig_type=std_logic lab=code1_a}
N 660 1120 740 1120 {lab=code1_b}
N 740 1120 740 1060 {lab=code1_b}
N 740 1060 790 1060 {lab=code1_b}
C {lab_wire.sym} 690 1120 0 0 {name=l49 sig_type=std_logic lab=code1_b}
N 910 1040 1060 1040 {lab=code1_d}
C {lab_wire.sym} 950 1040 0 0 {name=l50 sig_type=std_logic lab=code1_d}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 600 1360 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 1300 0 0 {name=l51 sig_type=std_logic lab=hit1_b}
C {lab_pin.sym} 540 1340 0 0 {name=l52 sig_type=std_logic lab=hit3_b}
C {lab_pin.sym} 540 1380 0 0 {name=l53 sig_type=std_logic lab=hit5_b}
C {lab_pin.sym} 540 1420 0 0 {name=l54 sig_type=std_logic lab=hit7_b}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 600 1520 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 1460 0 0 {name=l55 sig_type=std_logic lab=hit9_b}
C {lab_pin.sym} 540 1500 0 0 {name=l56 sig_type=std_logic lab=hit11_b}
C {lab_pin.sym} 540 1540 0 0 {name=l57 sig_type=std_logic lab=hit13_b}
C {lab_pin.sym} 540 1580 0 0 {name=l58 sig_type=std_logic lab=hit15_b}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 850 1440 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 660 1360 720 1360 {lab=code0_a}
N 720 1360 720 1420 {lab=code0_a}
N 720 1420 790 1420 {lab=code0_a}
C {lab_wire.sym} 690 1360 0 0 {name=l59 sig_type=std_logic lab=code0_a}
N 660 1520 740 1520 {lab=code0_b}
N 740 1520 740 1460 {lab=code0_b}
N 740 1460 790 1460 {lab=code0_b}
C {lab_wire.sym} 690 1520 0 0 {name=l60 sig_type=std_logic lab=code0_b}
N 910 1440 1060 1440 {lab=code0_d}
C {lab_wire.sym} 950 1440 0 0 {name=l61 sig_type=std_logic lab=code0_d}
T {x16 to x23: minimum size} 500 1600 0 0 0.2 0.2 {}
T {x24 to x27: each drives one flip-flop} 780 1640 0 0 0.2 0.2 {}
T {registers, all on CAPTURE and cleared by PD} 860 40 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 140 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 140 0 0 {name=l62 sig_type=std_logic lab=PD}
N 940 140 1020 140 {lab=pd_b}
C {lab_wire.sym} 970 140 0 0 {name=l63 sig_type=std_logic lab=pd_b}
T {x28: nine reset pins} 860 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 100 0 0 {name=l64 sig_type=std_logic lab=CAPTURE}
N 1000 100 1000 2060 {lab=CAPTURE}
N 1020 140 1020 2100 {lab=pd_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 240 0 0 {name=x30 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 1000 220 1060 220 {lab=CAPTURE}
N 1020 260 1060 260 {lab=pd_b}
N 1240 220 1400 220 {lab=CODE3}
C {opin.sym} 1400 220 0 0 {name=p17 lab=CODE3}
C {lab_pin.sym} 1240 240 0 1 {name=l65 sig_type=std_logic lab=code3_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 640 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 1000 620 1060 620 {lab=CAPTURE}
N 1020 660 1060 660 {lab=pd_b}
N 1240 620 1400 620 {lab=CODE2}
C {opin.sym} 1400 620 0 0 {name=p18 lab=CODE2}
C {lab_pin.sym} 1240 640 0 1 {name=l66 sig_type=std_logic lab=code2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 1040 0 0 {name=x32 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 1000 1020 1060 1020 {lab=CAPTURE}
N 1020 1060 1060 1060 {lab=pd_b}
N 1240 1020 1400 1020 {lab=CODE1}
C {opin.sym} 1400 1020 0 0 {name=p19 lab=CODE1}
C {lab_pin.sym} 1240 1040 0 1 {name=l67 sig_type=std_logic lab=code1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 1440 0 0 {name=x33 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 1000 1420 1060 1420 {lab=CAPTURE}
N 1020 1460 1060 1460 {lab=pd_b}
N 1240 1420 1400 1420 {lab=CODE0}
C {opin.sym} 1400 1420 0 0 {name=p20 lab=CODE0}
C {lab_pin.sym} 1240 1440 0 1 {name=l68 sig_type=std_logic lab=code0_n}
T {x30 to x33: load the code of the sample strobed in the period before} 1060 1500 0 0 0.2 0.2 {}
T {FIRE to VALID: sampling instant, next rising edge, CAPTURE} 500 1760 0 0 0.3 0.3 {}
C {ipin.sym} 400 1880 0 0 {name=p21 lab=FIRE}
C {ipin.sym} 400 1960 0 0 {name=p22 lab=CAPTURE}
C {ipin.sym} 400 2040 0 0 {name=p23 lab=PD}
N 400 1880 710 1880 {lab=FIRE}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 1960 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 400 1960 520 1960 {lab=CAPTURE}
N 600 1960 660 1960 {lab=capture_b}
N 660 1960 660 1860 {lab=capture_b}
N 660 1860 710 1860 {lab=capture_b}
C {lab_wire.sym} 630 1960 0 0 {name=l69 sig_type=std_logic lab=capture_b}
T {x29: one clock pin} 520 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 2040 0 1 {name=l70 sig_type=std_logic lab=PD}
N 400 2040 440 2040 {lab=PD}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 1880 0 0 {name=x34 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 680 1900 710 1900 {lab=pd_b}
C {lab_pin.sym} 680 1900 0 0 {name=l71 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 890 1880 0 1 {name=l72 sig_type=std_logic lab=fire_held_n}
T {x34: FIRE at the falling edge} 720 1930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 1880 0 0 {name=x35 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 890 1860 940 1860 {lab=fire_held}
N 940 1860 940 1880 {lab=fire_held}
N 940 1880 1060 1880 {lab=fire_held}
C {lab_wire.sym} 910 1860 0 0 {name=l73 sig_type=std_logic lab=fire_held}
N 1000 1860 1060 1860 {lab=CAPTURE}
N 1020 1900 1060 1900 {lab=pd_b}
C {lab_pin.sym} 1240 1880 0 1 {name=l74 sig_type=std_logic lab=fire_late_n}
T {x35: over the strobe period} 1080 1930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 2080 0 0 {name=x36 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 1240 1860 1280 1860 {lab=fire_late}
N 1280 1860 1280 1980 {lab=fire_late}
N 1280 1980 960 1980 {lab=fire_late}
N 960 1980 960 2080 {lab=fire_late}
N 960 2080 1060 2080 {lab=fire_late}
C {lab_wire.sym} 1260 1860 0 0 {name=l75 sig_type=std_logic lab=fire_late}
N 1000 2060 1060 2060 {lab=CAPTURE}
N 1020 2100 1060 2100 {lab=pd_b}
N 1240 2060 1400 2060 {lab=VALID}
C {opin.sym} 1400 2060 0 0 {name=p24 lab=VALID}
C {lab_pin.sym} 1240 2080 0 1 {name=l76 sig_type=std_logic lab=valid_n}
T {x36: VALID with the code it marks} 1080 2130 0 0 0.2 0.2 {}
C {iopin.sym} -400 2560 0 0 {name=p25 lab=VSS}
T {wire estimates} 1600 40 0 0 0.3 0.3 {}
C {capa.sym} 1600 160 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1600 130 0 0 {name=l100 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1600 190 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {capa.sym} 1680 160 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1680 130 0 0 {name=l102 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1680 190 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {capa.sym} 1760 160 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1760 130 0 0 {name=l104 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1760 190 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {capa.sym} 1840 160 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1840 130 0 0 {name=l106 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1840 190 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 160 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1920 130 0 0 {name=l108 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1920 190 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 160 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2000 130 0 0 {name=l110 sig_type=std_logic lab=T6}
C {lab_pin.sym} 2000 190 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {capa.sym} 2080 160 0 0 {name=C7 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2080 130 0 0 {name=l112 sig_type=std_logic lab=T7}
C {lab_pin.sym} 2080 190 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {capa.sym} 2160 160 0 0 {name=C8 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2160 130 0 0 {name=l114 sig_type=std_logic lab=T8}
C {lab_pin.sym} 2160 190 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 310 0 0 {name=C9 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1600 280 0 0 {name=l116 sig_type=std_logic lab=T9}
C {lab_pin.sym} 1600 340 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {capa.sym} 1680 310 0 0 {name=C10 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1680 280 0 0 {name=l118 sig_type=std_logic lab=T10}
C {lab_pin.sym} 1680 340 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {capa.sym} 1760 310 0 0 {name=C11 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1760 280 0 0 {name=l120 sig_type=std_logic lab=T11}
C {lab_pin.sym} 1760 340 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {capa.sym} 1840 310 0 0 {name=C12 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1840 280 0 0 {name=l122 sig_type=std_logic lab=T12}
C {lab_pin.sym} 1840 340 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 310 0 0 {name=C13 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1920 280 0 0 {name=l124 sig_type=std_logic lab=T13}
C {lab_pin.sym} 1920 340 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 310 0 0 {name=C14 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2000 280 0 0 {name=l126 sig_type=std_logic lab=T14}
C {lab_pin.sym} 2000 340 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {capa.sym} 2080 310 0 0 {name=C15 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2080 280 0 0 {name=l128 sig_type=std_logic lab=T15}
C {lab_pin.sym} 2080 340 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 460 0 0 {name=C16 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1600 430 0 0 {name=l130 sig_type=std_logic lab=hit1_b}
C {lab_pin.sym} 1600 490 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {capa.sym} 1680 460 0 0 {name=C17 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1680 430 0 0 {name=l132 sig_type=std_logic lab=hit2_b}
C {lab_pin.sym} 1680 490 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {capa.sym} 1760 460 0 0 {name=C18 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1760 430 0 0 {name=l134 sig_type=std_logic lab=hit3_b}
C {lab_pin.sym} 1760 490 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {capa.sym} 1840 460 0 0 {name=C19 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1840 430 0 0 {name=l136 sig_type=std_logic lab=hit4_b}
C {lab_pin.sym} 1840 490 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 460 0 0 {name=C20 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1920 430 0 0 {name=l138 sig_type=std_logic lab=hit5_b}
C {lab_pin.sym} 1920 490 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 460 0 0 {name=C21 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 2000 430 0 0 {name=l140 sig_type=std_logic lab=hit6_b}
C {lab_pin.sym} 2000 490 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {capa.sym} 2080 460 0 0 {name=C22 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 2080 430 0 0 {name=l142 sig_type=std_logic lab=hit7_b}
C {lab_pin.sym} 2080 490 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {capa.sym} 2160 460 0 0 {name=C23 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 2160 430 0 0 {name=l144 sig_type=std_logic lab=hit8_b}
C {lab_pin.sym} 2160 490 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 610 0 0 {name=C24 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1600 580 0 0 {name=l146 sig_type=std_logic lab=hit9_b}
C {lab_pin.sym} 1600 640 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {capa.sym} 1680 610 0 0 {name=C25 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1680 580 0 0 {name=l148 sig_type=std_logic lab=hit10_b}
C {lab_pin.sym} 1680 640 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {capa.sym} 1760 610 0 0 {name=C26 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1760 580 0 0 {name=l150 sig_type=std_logic lab=hit11_b}
C {lab_pin.sym} 1760 640 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {capa.sym} 1840 610 0 0 {name=C27 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1840 580 0 0 {name=l152 sig_type=std_logic lab=hit12_b}
C {lab_pin.sym} 1840 640 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 610 0 0 {name=C28 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1920 580 0 0 {name=l154 sig_type=std_logic lab=hit13_b}
C {lab_pin.sym} 1920 640 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 610 0 0 {name=C29 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 2000 580 0 0 {name=l156 sig_type=std_logic lab=hit14_b}
C {lab_pin.sym} 2000 640 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {capa.sym} 2080 610 0 0 {name=C30 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 2080 580 0 0 {name=l158 sig_type=std_logic lab=hit15_b}
C {lab_pin.sym} 2080 640 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 760 0 0 {name=C31 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1600 730 0 0 {name=l160 sig_type=std_logic lab=code3_a}
C {lab_pin.sym} 1600 790 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {capa.sym} 1680 760 0 0 {name=C32 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1680 730 0 0 {name=l162 sig_type=std_logic lab=code3_b}
C {lab_pin.sym} 1680 790 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {capa.sym} 1760 760 0 0 {name=C33 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1760 730 0 0 {name=l164 sig_type=std_logic lab=code2_a}
C {lab_pin.sym} 1760 790 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {capa.sym} 1840 760 0 0 {name=C34 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1840 730 0 0 {name=l166 sig_type=std_logic lab=code2_b}
C {lab_pin.sym} 1840 790 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 760 0 0 {name=C35 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1920 730 0 0 {name=l168 sig_type=std_logic lab=code1_a}
C {lab_pin.sym} 1920 790 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 760 0 0 {name=C36 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2000 730 0 0 {name=l170 sig_type=std_logic lab=code1_b}
C {lab_pin.sym} 2000 790 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {capa.sym} 2080 760 0 0 {name=C37 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2080 730 0 0 {name=l172 sig_type=std_logic lab=code0_a}
C {lab_pin.sym} 2080 790 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {capa.sym} 2160 760 0 0 {name=C38 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2160 730 0 0 {name=l174 sig_type=std_logic lab=code0_b}
C {lab_pin.sym} 2160 790 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 910 0 0 {name=C39 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1600 880 0 0 {name=l176 sig_type=std_logic lab=code3_d}
C {lab_pin.sym} 1600 940 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {capa.sym} 1680 910 0 0 {name=C40 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1680 880 0 0 {name=l178 sig_type=std_logic lab=code2_d}
C {lab_pin.sym} 1680 940 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {capa.sym} 1760 910 0 0 {name=C41 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1760 880 0 0 {name=l180 sig_type=std_logic lab=code1_d}
C {lab_pin.sym} 1760 940 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {capa.sym} 1840 910 0 0 {name=C42 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1840 880 0 0 {name=l182 sig_type=std_logic lab=code0_d}
C {lab_pin.sym} 1840 940 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 910 0 0 {name=C43 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1920 880 0 0 {name=l184 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1920 940 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 910 0 0 {name=C44 m=1 value=6f footprint=1206 device="wire"}
C {lab_pin.sym} 2000 880 0 0 {name=l186 sig_type=std_logic lab=CAPTURE}
C {lab_pin.sym} 2000 940 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {capa.sym} 2080 910 0 0 {name=C45 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2080 880 0 0 {name=l188 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2080 940 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {capa.sym} 2160 910 0 0 {name=C46 m=1 value=6f footprint=1206 device="wire"}
C {lab_pin.sym} 2160 880 0 0 {name=l190 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2160 940 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 1060 0 0 {name=C47 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1600 1030 0 0 {name=l192 sig_type=std_logic lab=capture_b}
C {lab_pin.sym} 1600 1090 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {capa.sym} 1680 1060 0 0 {name=C48 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1680 1030 0 0 {name=l194 sig_type=std_logic lab=fire_held}
C {lab_pin.sym} 1680 1090 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {capa.sym} 1760 1060 0 0 {name=C49 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1760 1030 0 0 {name=l196 sig_type=std_logic lab=fire_late}
C {lab_pin.sym} 1760 1090 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {capa.sym} 1840 1060 0 0 {name=C50 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1840 1030 0 0 {name=l198 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1840 1090 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {capa.sym} 1920 1060 0 0 {name=C51 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1920 1030 0 0 {name=l200 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1920 1090 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 1060 0 0 {name=C52 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2000 1030 0 0 {name=l202 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 2000 1090 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {capa.sym} 2080 1060 0 0 {name=C53 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2080 1030 0 0 {name=l204 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 2080 1090 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {capa.sym} 2160 1060 0 0 {name=C54 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2160 1030 0 0 {name=l206 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2160 1090 0 0 {name=l207 sig_type=std_logic lab=VSS}
