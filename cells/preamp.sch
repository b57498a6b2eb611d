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
C {ipin.sym} -200 260 0 0 {name=p4 lab=REFP}
C {ipin.sym} -200 300 0 0 {name=p5 lab=REFN}
C {ipin.sym} -200 340 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} -200 380 0 0 {name=p7 lab=TRIM5}
C {ipin.sym} -200 420 0 0 {name=p8 lab=TRIM4}
C {ipin.sym} -200 460 0 0 {name=p9 lab=TRIM3}
C {ipin.sym} -200 500 0 0 {name=p10 lab=TRIM2}
C {ipin.sym} -200 540 0 0 {name=p11 lab=TRIM1}
C {ipin.sym} -200 580 0 0 {name=p12 lab=TRIM0}
C {opin.sym} -200 620 0 0 {name=p13 lab=OUTP}
C {opin.sym} -200 660 0 0 {name=p14 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.400p ad=1.700p ps=21.360u pd=0.680u" spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l1 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 400 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 430 0 1 {name=l3 sig_type=std_logic lab=SOURCEA1}
C {lab_pin.sym} 220 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {long L: tail headroom at ss_cold, WL for matching} 140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M2 l=0.5u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.400p ad=1.700p ps=21.360u pd=0.680u" spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l7 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 400 0 0 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 430 0 1 {name=l9 sig_type=std_logic lab=SOURCEA2}
C {lab_pin.sym} 620 400 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {same as M1} 540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R1 w=1u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l13 sig_type=std_logic lab=SOURCEA1}
C {lab_pin.sym} 1000 430 0 0 {name=l14 sig_type=std_logic lab=TAILA}
T {degeneration: gm at 187.5 mV above 0.75 at ff_cold} 940 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=R2 w=1u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l17 sig_type=std_logic lab=SOURCEA2}
C {lab_pin.sym} 1400 430 0 0 {name=l18 sig_type=std_logic lab=TAILA}
T {same as R1} 1340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M3 l=0.4u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.400p ad=1.700p ps=21.360u pd=0.680u" spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l21 sig_type=std_logic lab=TAILA}
C {lab_pin.sym} 1780 400 0 0 {name=l22 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1820 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {tail unit of the bias mirror, 50 uA} 1740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=M4 l=0.4u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.400p ad=1.700p ps=21.360u pd=0.680u" spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l27 sig_type=std_logic lab=TAILA}
C {lab_pin.sym} 2180 400 0 0 {name=l28 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2220 430 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {second unit, 100 uA tail} 2140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=M5 l=0.5u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.400p ad=1.700p ps=21.360u pd=0.680u" spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2580 400 0 0 {name=l34 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 2620 430 0 1 {name=l35 sig_type=std_logic lab=SOURCEB1}
C {lab_pin.sym} 2620 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {reference pair matches the input pair} 2540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=M6 l=0.5u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.400p ad=1.700p ps=21.360u pd=0.680u" spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l39 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2980 400 0 0 {name=l40 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 3020 430 0 1 {name=l41 sig_type=std_logic lab=SOURCEB2}
C {lab_pin.sym} 3020 400 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {same as M5} 2940 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=R3 w=1u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=l45 sig_type=std_logic lab=SOURCEB1}
C {lab_pin.sym} 200 930 0 0 {name=l46 sig_type=std_logic lab=TAILB}
T {same as R1} 140 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R4 w=1u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l49 sig_type=std_logic lab=SOURCEB2}
C {lab_pin.sym} 600 930 0 0 {name=l50 sig_type=std_logic lab=TAILB}
T {same as R1} 540 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M7 l=0.4u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.400p ad=1.700p ps=21.360u pd=0.680u" spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l53 sig_type=std_logic lab=TAILB}
C {lab_pin.sym} 980 900 0 0 {name=l54 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1020 930 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 900 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {tail unit of the bias mirror, 50 uA} 940 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=M8 l=0.4u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.400p ad=1.700p ps=21.360u pd=0.680u" spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l59 sig_type=std_logic lab=TAILB}
C {lab_pin.sym} 1380 900 0 0 {name=l60 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1420 930 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {second unit, 100 uA tail} 1340 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=R5 w=2u l=6.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 930 0 0 {name=l66 sig_type=std_logic lab=TRIMP}
T {trimmed part of the load} 1740 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 900 0 0 {name=R6 w=2u l=16.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 870 0 0 {name=l69 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 2200 930 0 0 {name=l70 sig_type=std_logic lab=OUTP}
T {load: output common mode VDD - 0.3 V} 2140 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 900 0 0 {name=R7 w=2u l=6.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 870 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 930 0 0 {name=l74 sig_type=std_logic lab=TRIMN}
T {trimmed part of the load} 2540 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 900 0 0 {name=R8 w=2u l=16.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 870 0 0 {name=l77 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 3000 930 0 0 {name=l78 sig_type=std_logic lab=OUTN}
T {load: output common mode VDD - 0.3 V} 2940 945 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 1400 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 1400 0 0 {name=l81 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 240 1400 0 1 {name=l82 sig_type=std_logic lab=SIGNN}
T {sign select} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1400 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 1380 0 0 {name=l85 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 540 1420 0 0 {name=l86 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 660 1400 0 1 {name=l87 sig_type=std_logic lab=SWN0}
T {sign 1: conductance across the OUTN load} 540 1445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 1400 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 1380 0 0 {name=l90 sig_type=std_logic lab=SIGNN}
C {lab_pin.sym} 940 1420 0 0 {name=l91 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1060 1400 0 1 {name=l92 sig_type=std_logic lab=SWP0}
T {sign 0: conductance across the OUTP load} 940 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1400 0 0 {name=RP0 w=0.5u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1370 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1430 0 0 {name=l96 sig_type=std_logic lab=BRANCHP0}
T {trim branch of 1 units, binary weight} 1340 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MP0 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_pmos as=0.170p ad=0.170p ps=1.680u pd=1.680u" spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 1 {name=l99 sig_type=std_logic lab=BRANCHP0}
C {lab_pin.sym} 1780 1400 0 0 {name=l100 sig_type=std_logic lab=SWP0}
C {lab_pin.sym} 1820 1370 0 1 {name=l101 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 1820 1400 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {switch on the load side keeps the resistor off the load when open} 1740 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1400 0 0 {name=RN0 w=0.5u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1370 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 1430 0 0 {name=l106 sig_type=std_logic lab=BRANCHN0}
T {trim branch of 1 units, binary weight} 2140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1400 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_pmos as=0.170p ad=0.170p ps=1.680u pd=1.680u" spiceprefix=X}
C {lab_pin.sym} 2620 1430 0 1 {name=l109 sig_type=std_logic lab=BRANCHN0}
C {lab_pin.sym} 2580 1400 0 0 {name=l110 sig_type=std_logic lab=SWN0}
C {lab_pin.sym} 2620 1370 0 1 {name=l111 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 2620 1400 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {switch on the load side keeps the resistor off the load when open} 2540 1445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 1400 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2940 1380 0 0 {name=l115 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 2940 1420 0 0 {name=l116 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 3060 1400 0 1 {name=l117 sig_type=std_logic lab=SWN1}
T {sign 1: conductance across the OUTN load} 2940 1445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 1900 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 1880 0 0 {name=l120 sig_type=std_logic lab=SIGNN}
C {lab_pin.sym} 140 1920 0 0 {name=l121 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 260 1900 0 1 {name=l122 sig_type=std_logic lab=SWP1}
T {sign 0: conductance across the OUTP load} 140 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1900 0 0 {name=RP1 w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1870 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1930 0 0 {name=l126 sig_type=std_logic lab=BRANCHP1}
T {trim branch of 2 units, binary weight} 540 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1900 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.340p ad=0.340p ps=2.680u pd=2.680u" spiceprefix=X}
C {lab_pin.sym} 1020 1930 0 1 {name=l129 sig_type=std_logic lab=BRANCHP1}
C {lab_pin.sym} 980 1900 0 0 {name=l130 sig_type=std_logic lab=SWP1}
C {lab_pin.sym} 1020 1870 0 1 {name=l131 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 1020 1900 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {switch on the load side keeps the resistor off the load when open} 940 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1900 0 0 {name=RN1 w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1870 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1930 0 0 {name=l136 sig_type=std_logic lab=BRANCHN1}
T {trim branch of 2 units, binary weight} 1340 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.340p ad=0.340p ps=2.680u pd=2.680u" spiceprefix=X}
C {lab_pin.sym} 1820 1930 0 1 {name=l139 sig_type=std_logic lab=BRANCHN1}
C {lab_pin.sym} 1780 1900 0 0 {name=l140 sig_type=std_logic lab=SWN1}
C {lab_pin.sym} 1820 1870 0 1 {name=l141 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 1820 1900 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {switch on the load side keeps the resistor off the load when open} 1740 1945 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 1900 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2140 1880 0 0 {name=l145 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 2140 1920 0 0 {name=l146 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2260 1900 0 1 {name=l147 sig_type=std_logic lab=SWN2}
T {sign 1: conductance across the OUTN load} 2140 1945 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2600 1900 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2540 1880 0 0 {name=l150 sig_type=std_logic lab=SIGNN}
C {lab_pin.sym} 2540 1920 0 0 {name=l151 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2660 1900 0 1 {name=l152 sig_type=std_logic lab=SWP2}
T {sign 0: conductance across the OUTP load} 2540 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 1900 0 0 {name=RP2 w=2u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1870 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 1930 0 0 {name=l156 sig_type=std_logic lab=BRANCHP2}
T {trim branch of 4 units, binary weight} 2940 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.680p ad=0.680p ps=4.680u pd=4.680u" spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l159 sig_type=std_logic lab=BRANCHP2}
C {lab_pin.sym} 180 2400 0 0 {name=l160 sig_type=std_logic lab=SWP2}
C {lab_pin.sym} 220 2370 0 1 {name=l161 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 220 2400 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {switch on the load side keeps the resistor off the load when open} 140 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2400 0 0 {name=RN2 w=2u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2370 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2430 0 0 {name=l166 sig_type=std_logic lab=BRANCHN2}
T {trim branch of 4 units, binary weight} 540 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.680p ad=0.680p ps=4.680u pd=4.680u" spiceprefix=X}
C {lab_pin.sym} 1020 2430 0 1 {name=l169 sig_type=std_logic lab=BRANCHN2}
C {lab_pin.sym} 980 2400 0 0 {name=l170 sig_type=std_logic lab=SWN2}
C {lab_pin.sym} 1020 2370 0 1 {name=l171 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 1020 2400 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {switch on the load side keeps the resistor off the load when open} 940 2445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 2400 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 2380 0 0 {name=l175 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 1340 2420 0 0 {name=l176 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1460 2400 0 1 {name=l177 sig_type=std_logic lab=SWN3}
T {sign 1: conductance across the OUTN load} 1340 2445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 2400 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1740 2380 0 0 {name=l180 sig_type=std_logic lab=SIGNN}
C {lab_pin.sym} 1740 2420 0 0 {name=l181 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1860 2400 0 1 {name=l182 sig_type=std_logic lab=SWP3}
T {sign 0: conductance across the OUTP load} 1740 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 2400 0 0 {name=RP3 w=4u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2370 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 2430 0 0 {name=l186 sig_type=std_logic lab=BRANCHP3}
T {trim branch of 8 units, binary weight} 2140 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2400 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model="sg13_lv_pmos as=1.360p ad=1.360p ps=8.680u pd=8.680u" spiceprefix=X}
C {lab_pin.sym} 2620 2430 0 1 {name=l189 sig_type=std_logic lab=BRANCHP3}
C {lab_pin.sym} 2580 2400 0 0 {name=l190 sig_type=std_logic lab=SWP3}
C {lab_pin.sym} 2620 2370 0 1 {name=l191 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 2620 2400 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {switch on the load side keeps the resistor off the load when open} 2540 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 2400 0 0 {name=RN3 w=4u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2370 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 2430 0 0 {name=l196 sig_type=std_logic lab=BRANCHN3}
T {trim branch of 8 units, binary weight} 2940 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2900 0 0 {name=MN3 l=0.13u w=4u ng=1 m=1 model="sg13_lv_pmos as=1.360p ad=1.360p ps=8.680u pd=8.680u" spiceprefix=X}
C {lab_pin.sym} 220 2930 0 1 {name=l199 sig_type=std_logic lab=BRANCHN3}
C {lab_pin.sym} 180 2900 0 0 {name=l200 sig_type=std_logic lab=SWN3}
C {lab_pin.sym} 220 2870 0 1 {name=l201 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 220 2900 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {switch on the load side keeps the resistor off the load when open} 140 2945 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 2900 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 2880 0 0 {name=l205 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 540 2920 0 0 {name=l206 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 660 2900 0 1 {name=l207 sig_type=std_logic lab=SWN4}
T {sign 1: conductance across the OUTN load} 540 2945 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 2900 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 2880 0 0 {name=l210 sig_type=std_logic lab=SIGNN}
C {lab_pin.sym} 940 2920 0 0 {name=l211 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1060 2900 0 1 {name=l212 sig_type=std_logic lab=SWP4}
T {sign 0: conductance across the OUTP load} 940 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2900 0 0 {name=RP4 w=8u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2870 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 2930 0 0 {name=l216 sig_type=std_logic lab=BRANCHP4}
T {trim branch of 16 units, binary weight} 1340 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2900 0 0 {name=MP4 l=0.13u w=8u ng=1 m=1 model="sg13_lv_pmos as=2.720p ad=2.720p ps=16.680u pd=16.680u" spiceprefix=X}
C {lab_pin.sym} 1820 2930 0 1 {name=l219 sig_type=std_logic lab=BRANCHP4}
C {lab_pin.sym} 1780 2900 0 0 {name=l220 sig_type=std_logic lab=SWP4}
C {lab_pin.sym} 1820 2870 0 1 {name=l221 sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 1820 2900 0 1 {name=l222 sig_type=std_logic lab=VDD}
T {switch on the load side keeps the resistor off the load when open} 1740 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 2900 0 0 {name=RN4 w=8u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 2870 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 2930 0 0 {name=l226 sig_type=std_logic lab=BRANCHN4}
T {trim branch of 16 units, binary weight} 2140 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2900 0 0 {name=MN4 l=0.13u w=8u ng=1 m=1 model="sg13_lv_pmos as=2.720p ad=2.720p ps=16.680u pd=16.680u" spiceprefix=X}
C {lab_pin.sym} 2620 2930 0 1 {name=l229 sig_type=std_logic lab=BRANCHN4}
C {lab_pin.sym} 2580 2900 0 0 {name=l230 sig_type=std_logic lab=SWN4}
C {lab_pin.sym} 2620 2870 0 1 {name=l231 sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 2620 2900 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {switch on the load side keeps the resistor off the load when open} 2540 2945 0 0 0.2 0.2 {}
C {capa.sym} 3000 2900 0 0 {name=Cw0 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 3000 2870 0 0 {name=lw0a sig_type=std_logic lab=BRANCHN0}
C {lab_pin.sym} 3000 2930 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {capa.sym} 200 3400 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 200 3370 0 0 {name=lw1a sig_type=std_logic lab=BRANCHN1}
C {lab_pin.sym} 200 3430 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {capa.sym} 600 3400 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 600 3370 0 0 {name=lw2a sig_type=std_logic lab=BRANCHN2}
C {lab_pin.sym} 600 3430 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 3400 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 3370 0 0 {name=lw3a sig_type=std_logic lab=BRANCHN3}
C {lab_pin.sym} 1000 3430 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 3400 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1400 3370 0 0 {name=lw4a sig_type=std_logic lab=BRANCHN4}
C {lab_pin.sym} 1400 3430 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 3400 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1800 3370 0 0 {name=lw5a sig_type=std_logic lab=BRANCHP0}
C {lab_pin.sym} 1800 3430 0 0 {name=lw5b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 3400 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2200 3370 0 0 {name=lw6a sig_type=std_logic lab=BRANCHP1}
C {lab_pin.sym} 2200 3430 0 0 {name=lw6b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 3400 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2600 3370 0 0 {name=lw7a sig_type=std_logic lab=BRANCHP2}
C {lab_pin.sym} 2600 3430 0 0 {name=lw7b sig_type=std_logic lab=VSS}
C {capa.sym} 3000 3400 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 3000 3370 0 0 {name=lw8a sig_type=std_logic lab=BRANCHP3}
C {lab_pin.sym} 3000 3430 0 0 {name=lw8b sig_type=std_logic lab=VSS}
C {capa.sym} 200 3900 0 0 {name=Cw9 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 200 3870 0 0 {name=lw9a sig_type=std_logic lab=BRANCHP4}
C {lab_pin.sym} 200 3930 0 0 {name=lw9b sig_type=std_logic lab=VSS}
C {capa.sym} 600 3900 0 0 {name=Cw10 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 600 3870 0 0 {name=lw10a sig_type=std_logic lab=INN}
C {lab_pin.sym} 600 3930 0 0 {name=lw10b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 3900 0 0 {name=Cw11 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 3870 0 0 {name=lw11a sig_type=std_logic lab=INP}
C {lab_pin.sym} 1000 3930 0 0 {name=lw11b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 3900 0 0 {name=Cw12 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1400 3870 0 0 {name=lw12a sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1400 3930 0 0 {name=lw12b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 3900 0 0 {name=Cw13 m=1 value=5f footprint=1206 device="wire"}
C {lab_pin.sym} 1800 3870 0 0 {name=lw13a sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1800 3930 0 0 {name=lw13b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 3900 0 0 {name=Cw14 m=1 value=5f footprint=1206 device="wire"}
C {lab_pin.sym} 2200 3870 0 0 {name=lw14a sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2200 3930 0 0 {name=lw14b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 3900 0 0 {name=Cw15 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2600 3870 0 0 {name=lw15a sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2600 3930 0 0 {name=lw15b sig_type=std_logic lab=VSS}
C {capa.sym} 3000 3900 0 0 {name=Cw16 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 3000 3870 0 0 {name=lw16a sig_type=std_logic lab=REFP}
C {lab_pin.sym} 3000 3930 0 0 {name=lw16b sig_type=std_logic lab=VSS}
C {capa.sym} 200 4400 0 0 {name=Cw17 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 200 4370 0 0 {name=lw17a sig_type=std_logic lab=SIGNN}
C {lab_pin.sym} 200 4430 0 0 {name=lw17b sig_type=std_logic lab=VSS}
C {capa.sym} 600 4400 0 0 {name=Cw18 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 600 4370 0 0 {name=lw18a sig_type=std_logic lab=SOURCEA1}
C {lab_pin.sym} 600 4430 0 0 {name=lw18b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 4400 0 0 {name=Cw19 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 4370 0 0 {name=lw19a sig_type=std_logic lab=SOURCEA2}
C {lab_pin.sym} 1000 4430 0 0 {name=lw19b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 4400 0 0 {name=Cw20 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1400 4370 0 0 {name=lw20a sig_type=std_logic lab=SOURCEB1}
C {lab_pin.sym} 1400 4430 0 0 {name=lw20b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 4400 0 0 {name=Cw21 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1800 4370 0 0 {name=lw21a sig_type=std_logic lab=SOURCEB2}
C {lab_pin.sym} 1800 4430 0 0 {name=lw21b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 4400 0 0 {name=Cw22 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2200 4370 0 0 {name=lw22a sig_type=std_logic lab=SWN0}
C {lab_pin.sym} 2200 4430 0 0 {name=lw22b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 4400 0 0 {name=Cw23 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2600 4370 0 0 {name=lw23a sig_type=std_logic lab=SWN1}
C {lab_pin.sym} 2600 4430 0 0 {name=lw23b sig_type=std_logic lab=VSS}
C {capa.sym} 3000 4400 0 0 {name=Cw24 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 3000 4370 0 0 {name=lw24a sig_type=std_logic lab=SWN2}
C {lab_pin.sym} 3000 4430 0 0 {name=lw24b sig_type=std_logic lab=VSS}
C {capa.sym} 200 4900 0 0 {name=Cw25 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 200 4870 0 0 {name=lw25a sig_type=std_logic lab=SWN3}
C {lab_pin.sym} 200 4930 0 0 {name=lw25b sig_type=std_logic lab=VSS}
C {capa.sym} 600 4900 0 0 {name=Cw26 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 600 4870 0 0 {name=lw26a sig_type=std_logic lab=SWN4}
C {lab_pin.sym} 600 4930 0 0 {name=lw26b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 4900 0 0 {name=Cw27 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 4870 0 0 {name=lw27a sig_type=std_logic lab=SWP0}
C {lab_pin.sym} 1000 4930 0 0 {name=lw27b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 4900 0 0 {name=Cw28 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1400 4870 0 0 {name=lw28a sig_type=std_logic lab=SWP1}
C {lab_pin.sym} 1400 4930 0 0 {name=lw28b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 4900 0 0 {name=Cw29 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1800 4870 0 0 {name=lw29a sig_type=std_logic lab=SWP2}
C {lab_pin.sym} 1800 4930 0 0 {name=lw29b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 4900 0 0 {name=Cw30 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2200 4870 0 0 {name=lw30a sig_type=std_logic lab=SWP3}
C {lab_pin.sym} 2200 4930 0 0 {name=lw30b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 4900 0 0 {name=Cw31 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2600 4870 0 0 {name=lw31a sig_type=std_logic lab=SWP4}
C {lab_pin.sym} 2600 4930 0 0 {name=lw31b sig_type=std_logic lab=VSS}
C {capa.sym} 3000 4900 0 0 {name=Cw32 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 3000 4870 0 0 {name=lw32a sig_type=std_logic lab=TAILA}
C {lab_pin.sym} 3000 4930 0 0 {name=lw32b sig_type=std_logic lab=VSS}
C {capa.sym} 200 5400 0 0 {name=Cw33 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 200 5370 0 0 {name=lw33a sig_type=std_logic lab=TAILB}
C {lab_pin.sym} 200 5430 0 0 {name=lw33b sig_type=std_logic lab=VSS}
C {capa.sym} 600 5400 0 0 {name=Cw34 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 600 5370 0 0 {name=lw34a sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 600 5430 0 0 {name=lw34b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 5400 0 0 {name=Cw35 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 5370 0 0 {name=lw35a sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1000 5430 0 0 {name=lw35b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 5400 0 0 {name=Cw36 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1400 5370 0 0 {name=lw36a sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1400 5430 0 0 {name=lw36b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 5400 0 0 {name=Cw37 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1800 5370 0 0 {name=lw37a sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1800 5430 0 0 {name=lw37b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 5400 0 0 {name=Cw38 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2200 5370 0 0 {name=lw38a sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 2200 5430 0 0 {name=lw38b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 5400 0 0 {name=Cw39 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2600 5370 0 0 {name=lw39a sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 2600 5430 0 0 {name=lw39b sig_type=std_logic lab=VSS}
C {capa.sym} 3000 5400 0 0 {name=Cw40 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 3000 5370 0 0 {name=lw40a sig_type=std_logic lab=TRIMN}
C {lab_pin.sym} 3000 5430 0 0 {name=lw40b sig_type=std_logic lab=VSS}
C {capa.sym} 200 5900 0 0 {name=Cw41 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 200 5870 0 0 {name=lw41a sig_type=std_logic lab=TRIMP}
C {lab_pin.sym} 200 5930 0 0 {name=lw41b sig_type=std_logic lab=VSS}
