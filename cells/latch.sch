v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 180 0 0 {name=p2 lab=INP}
C {ipin.sym} -200 220 0 0 {name=p3 lab=INN}
C {ipin.sym} -200 260 0 0 {name=p4 lab=STROBE}
C {ipin.sym} -200 300 0 0 {name=p5 lab=CONNECT}
C {opin.sym} -200 340 0 0 {name=p6 lab=OUTP}
C {opin.sym} -200 380 0 0 {name=p7 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.170p ad=0.170p ps=1.680u pd=1.680u" spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l1 sig_type=std_logic lab=CONNECTB}
C {lab_pin.sym} 180 400 0 0 {name=l2 sig_type=std_logic lab=CONNECT}
C {lab_pin.sym} 220 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {switch gate driver} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.340p ad=0.340p ps=2.680u pd=2.680u" spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l8 sig_type=std_logic lab=CONNECT}
C {lab_pin.sym} 620 370 0 1 {name=l9 sig_type=std_logic lab=CONNECTB}
C {lab_pin.sym} 620 400 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {switch gate driver} 540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.680p ad=0.680p ps=4.680u pd=4.680u" spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 980 400 0 0 {name=l14 sig_type=std_logic lab=CONNECTB}
C {lab_pin.sym} 1020 370 0 1 {name=l15 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 1020 400 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {PMOS: the preamp output sits near VDD} 940 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.680p ad=0.680p ps=4.680u pd=4.680u" spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1380 400 0 0 {name=l20 sig_type=std_logic lab=CONNECTB}
C {lab_pin.sym} 1420 370 0 1 {name=l21 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 1420 400 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {same as M3} 1340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model="sg13_lv_nmos as=0.340p ad=0.340p ps=2.680u pd=2.680u" spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l25 sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 1780 400 0 0 {name=l26 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1820 430 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {drives the second tail} 1740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.680p ad=0.680p ps=4.680u pd=4.680u" spiceprefix=X}
C {lab_pin.sym} 2220 430 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 400 0 0 {name=l32 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 2220 370 0 1 {name=l33 sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 2220 400 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {drives the second tail} 2140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model="sg13_lv_nmos as=0.680p ad=0.680p ps=4.680u pd=4.680u" spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l37 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 2580 400 0 0 {name=l38 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 2620 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {first-stage tail} 2540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=M8 l=0.4u w=8u ng=2 m=1 model="sg13_lv_nmos as=2.720p ad=1.360p ps=17.360u pd=0.680u" spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l43 sig_type=std_logic lab=DRAINN}
C {lab_pin.sym} 2980 400 0 0 {name=l44 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 3020 430 0 1 {name=l45 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 3020 400 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {input pair, WL for matching} 2940 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M9 l=0.4u w=8u ng=2 m=1 model="sg13_lv_nmos as=2.720p ad=1.360p ps=17.360u pd=0.680u" spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l49 sig_type=std_logic lab=DRAINP}
C {lab_pin.sym} 180 900 0 0 {name=l50 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 220 930 0 1 {name=l51 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 220 900 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {same as M8} 140 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.340p ad=0.340p ps=2.680u pd=2.680u" spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l56 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 620 870 0 1 {name=l57 sig_type=std_logic lab=DRAINN}
C {lab_pin.sym} 620 900 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {precharge} 540 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.340p ad=0.340p ps=2.680u pd=2.680u" spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 900 0 0 {name=l62 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1020 870 0 1 {name=l63 sig_type=std_logic lab=DRAINP}
C {lab_pin.sym} 1020 900 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {precharge} 940 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=M12 l=0.13u w=8u ng=1 m=1 model="sg13_lv_pmos as=2.720p ad=2.720p ps=16.680u pd=16.680u" spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l68 sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 1420 870 0 1 {name=l69 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 1420 900 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {second-stage tail} 1340 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=M13 l=0.2u w=4u ng=1 m=1 model="sg13_lv_pmos as=1.360p ad=1.360p ps=8.680u pd=8.680u" spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l73 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 1780 900 0 0 {name=l74 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1820 870 0 1 {name=l75 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1820 900 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {regeneration} 1740 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=M14 l=0.2u w=4u ng=1 m=1 model="sg13_lv_pmos as=1.360p ad=1.360p ps=8.680u pd=8.680u" spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l79 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 2180 900 0 0 {name=l80 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2220 870 0 1 {name=l81 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2220 900 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {regeneration} 2140 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 900 0 0 {name=M15 l=0.2u w=2u ng=1 m=1 model="sg13_lv_nmos as=0.680p ad=0.680p ps=4.680u pd=4.680u" spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l85 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2580 900 0 0 {name=l86 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2620 930 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 900 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {regeneration} 2540 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 900 0 0 {name=M16 l=0.2u w=2u ng=1 m=1 model="sg13_lv_nmos as=0.680p ad=0.680p ps=4.680u pd=4.680u" spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l91 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2980 900 0 0 {name=l92 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3020 930 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 900 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {regeneration} 2940 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M17 l=0.4u w=4u ng=1 m=1 model="sg13_lv_nmos as=1.360p ad=1.360p ps=8.680u pd=8.680u" spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l97 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 1400 0 0 {name=l98 sig_type=std_logic lab=DRAINN}
C {lab_pin.sym} 220 1430 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1400 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {first-stage drain holds OUTP low} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M18 l=0.4u w=4u ng=1 m=1 model="sg13_lv_nmos as=1.360p ad=1.360p ps=8.680u pd=8.680u" spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l103 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 1400 0 0 {name=l104 sig_type=std_logic lab=DRAINP}
C {lab_pin.sym} 620 1430 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {first-stage drain holds OUTN low} 540 1445 0 0 0.2 0.2 {}
C {capa.sym} 1000 1400 0 0 {name=Cw0 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 1370 0 0 {name=lw0a sig_type=std_logic lab=CONNECT}
C {lab_pin.sym} 1000 1430 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 1400 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1400 1370 0 0 {name=lw1a sig_type=std_logic lab=CONNECTB}
C {lab_pin.sym} 1400 1430 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1400 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1800 1370 0 0 {name=lw2a sig_type=std_logic lab=DRAINN}
C {lab_pin.sym} 1800 1430 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 1400 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2200 1370 0 0 {name=lw3a sig_type=std_logic lab=DRAINP}
C {lab_pin.sym} 2200 1430 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 1400 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2600 1370 0 0 {name=lw4a sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 2600 1430 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {capa.sym} 3000 1400 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 3000 1370 0 0 {name=lw5a sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 3000 1430 0 0 {name=lw5b sig_type=std_logic lab=VSS}
C {capa.sym} 200 1900 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 200 1870 0 0 {name=lw6a sig_type=std_logic lab=INN}
C {lab_pin.sym} 200 1930 0 0 {name=lw6b sig_type=std_logic lab=VSS}
C {capa.sym} 600 1900 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 600 1870 0 0 {name=lw7a sig_type=std_logic lab=INP}
C {lab_pin.sym} 600 1930 0 0 {name=lw7b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 1900 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 1870 0 0 {name=lw8a sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1000 1930 0 0 {name=lw8b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 1900 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1400 1870 0 0 {name=lw9a sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1400 1930 0 0 {name=lw9b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1900 0 0 {name=Cw10 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1800 1870 0 0 {name=lw10a sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1800 1930 0 0 {name=lw10b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 1900 0 0 {name=Cw11 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2200 1870 0 0 {name=lw11a sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 2200 1930 0 0 {name=lw11b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 1900 0 0 {name=Cw12 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2600 1870 0 0 {name=lw12a sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 2600 1930 0 0 {name=lw12b sig_type=std_logic lab=VSS}
C {capa.sym} 3000 1900 0 0 {name=Cw13 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 3000 1870 0 0 {name=lw13a sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 3000 1930 0 0 {name=lw13b sig_type=std_logic lab=VSS}
