v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=REFP}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=REFN}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=PD}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=TAP1}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=TAP2}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=TAP3}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=TAP4}
C {devices/opin.sym} -400 360 0 0 {name=p9 lab=TAP5}
C {devices/opin.sym} -400 400 0 0 {name=p10 lab=TAP6}
C {devices/opin.sym} -400 440 0 0 {name=p11 lab=TAP7}
C {devices/opin.sym} -400 480 0 0 {name=p12 lab=TAP8}
C {devices/opin.sym} -400 520 0 0 {name=p13 lab=TAP9}
C {devices/opin.sym} -400 560 0 0 {name=p14 lab=TAP10}
C {devices/opin.sym} -400 600 0 0 {name=p15 lab=TAP11}
C {devices/opin.sym} -400 640 0 0 {name=p16 lab=TAP12}
C {devices/opin.sym} -400 680 0 0 {name=p17 lab=TAP13}
C {devices/opin.sym} -400 720 0 0 {name=p18 lab=TAP14}
C {devices/opin.sym} -400 760 0 0 {name=p19 lab=TAP15}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M_switch l=0.13u w=96u ng=32 m=1 model="sg13_lv_pmos as=17.3p ad=16.3p ps=114u pd=107u" spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 170 0 1 {name=l23 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=REFP}
T {0.6% of the ladder with the source at ss_cold} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R1 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=l27 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 400 230 0 1 {name=l28 sig_type=std_logic lab=REFN}
T {640 ohm segment, 10 kohm in all} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R2 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l31 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 800 230 0 1 {name=l32 sig_type=std_logic lab=TAP1}
T {equal segment} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R3 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l35 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l36 sig_type=std_logic lab=TAP2}
T {equal segment} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=R4 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l39 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l40 sig_type=std_logic lab=TAP3}
T {equal segment} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=R5 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l43 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l44 sig_type=std_logic lab=TAP4}
T {equal segment} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R6 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 470 0 1 {name=l47 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} 0 530 0 1 {name=l48 sig_type=std_logic lab=TAP5}
T {equal segment} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R7 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 470 0 1 {name=l51 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} 400 530 0 1 {name=l52 sig_type=std_logic lab=TAP6}
T {equal segment} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=R8 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 470 0 1 {name=l55 sig_type=std_logic lab=TAP8}
C {devices/lab_pin.sym} 800 530 0 1 {name=l56 sig_type=std_logic lab=TAP7}
T {equal segment} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R9 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l59 sig_type=std_logic lab=TAP9}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l60 sig_type=std_logic lab=TAP8}
T {equal segment} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=R10 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l63 sig_type=std_logic lab=TAP10}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l64 sig_type=std_logic lab=TAP9}
T {equal segment} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=R11 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 470 0 1 {name=l67 sig_type=std_logic lab=TAP11}
C {devices/lab_pin.sym} 2000 530 0 1 {name=l68 sig_type=std_logic lab=TAP10}
T {equal segment} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R12 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l71 sig_type=std_logic lab=TAP12}
C {devices/lab_pin.sym} 0 830 0 1 {name=l72 sig_type=std_logic lab=TAP11}
T {equal segment} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R13 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 770 0 1 {name=l75 sig_type=std_logic lab=TAP13}
C {devices/lab_pin.sym} 400 830 0 1 {name=l76 sig_type=std_logic lab=TAP12}
T {equal segment} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=R14 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 770 0 1 {name=l79 sig_type=std_logic lab=TAP14}
C {devices/lab_pin.sym} 800 830 0 1 {name=l80 sig_type=std_logic lab=TAP13}
T {equal segment} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R15 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l83 sig_type=std_logic lab=TAP15}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l84 sig_type=std_logic lab=TAP14}
T {equal segment} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=R16 w=2e-6 l=4.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 770 0 1 {name=l87 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1600 830 0 1 {name=l88 sig_type=std_logic lab=TAP15}
T {equal segment} 1660 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 800 0 0 {name=c_top m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 770 0 1 {name=l91 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1100 0 0 {name=c_tap1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l94 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 1100 0 0 {name=c_tap2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 1070 0 1 {name=l97 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 400 1130 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 1100 0 0 {name=c_tap3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l100 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 1100 0 0 {name=c_tap4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l103 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} 1200 1130 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 1100 0 0 {name=c_tap5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 1070 0 1 {name=l106 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} 1600 1130 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 1100 0 0 {name=c_tap6 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 1070 0 1 {name=l109 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} 2000 1130 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1400 0 0 {name=c_tap7 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l112 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 1400 0 0 {name=c_tap8 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 1370 0 1 {name=l115 sig_type=std_logic lab=TAP8}
C {devices/lab_pin.sym} 400 1430 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 1400 0 0 {name=c_tap9 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l118 sig_type=std_logic lab=TAP9}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 1400 0 0 {name=c_tap10 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l121 sig_type=std_logic lab=TAP10}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 1400 0 0 {name=c_tap11 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 1370 0 1 {name=l124 sig_type=std_logic lab=TAP11}
C {devices/lab_pin.sym} 1600 1430 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 1400 0 0 {name=c_tap12 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 1370 0 1 {name=l127 sig_type=std_logic lab=TAP12}
C {devices/lab_pin.sym} 2000 1430 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1700 0 0 {name=c_tap13 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l130 sig_type=std_logic lab=TAP13}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 1700 0 0 {name=c_tap14 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 1670 0 1 {name=l133 sig_type=std_logic lab=TAP14}
C {devices/lab_pin.sym} 400 1730 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 1700 0 0 {name=c_tap15 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 1670 0 1 {name=l136 sig_type=std_logic lab=TAP15}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l137 sig_type=std_logic lab=VSS}
