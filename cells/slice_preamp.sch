v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {per-tap pairs with crossed drains: OUTP - OUTN = A [(INP - REFP) - (INN - REFN)]} -40 -700 0 0 0.3 0.3 {}
T {trim: TRIM5 = 1 adds conductance on OUTN and raises the threshold} 1160 -700 0 0 0.3 0.3 {}
N -40 -600 3400 -600 {lab=VDD}
N -40 600 3400 600 {lab=VSS}
N 220 130 220 180 {lab=SA}
N 220 180 280 180 {lab=SA}
N 280 180 380 180 {lab=SA}
N 380 180 380 130 {lab=SA}
N 280 180 280 230 {lab=SA}
N 380 180 380 230 {lab=SA}
N 240 260 240 320 {lab=NBIAS}
N 240 320 340 320 {lab=NBIAS}
N 340 320 340 260 {lab=NBIAS}
N 280 290 280 600 {lab=VSS}
N 380 290 380 600 {lab=VSS}
N 720 130 720 180 {lab=SB}
N 720 180 780 180 {lab=SB}
N 780 180 880 180 {lab=SB}
N 880 180 880 130 {lab=SB}
N 780 180 780 230 {lab=SB}
N 880 180 880 230 {lab=SB}
N 740 260 740 320 {lab=NBIAS}
N 740 320 840 320 {lab=NBIAS}
N 840 320 840 260 {lab=NBIAS}
N 780 290 780 600 {lab=VSS}
N 880 290 880 600 {lab=VSS}
N 220 70 220 0 {lab=OUTN}
N 880 70 880 0 {lab=OUTN}
N 160 0 220 0 {lab=OUTN}
N 220 0 880 0 {lab=OUTN}
N 880 0 1020 0 {lab=OUTN}
N 380 70 380 -40 {lab=OUTP}
N 720 70 720 -40 {lab=OUTP}
N 380 -40 440 -40 {lab=OUTP}
N 440 -40 600 -40 {lab=OUTP}
N 600 -40 720 -40 {lab=OUTP}
N 160 -600 160 -330 {lab=VDD}
N 160 -270 160 0 {lab=OUTN}
N 440 -600 440 -330 {lab=VDD}
N 440 -270 440 -40 {lab=OUTP}
N 560 -180 600 -180 {lab=OUTP}
N 600 -180 600 -120 {lab=OUTP}
N 560 -120 600 -120 {lab=OUTP}
N 600 -120 600 -40 {lab=OUTP}
N 980 -180 1020 -180 {lab=OUTN}
N 1020 -180 1020 -120 {lab=OUTN}
N 980 -120 1020 -120 {lab=OUTN}
N 1020 -120 1020 0 {lab=OUTN}
C {iopin.sym} -40 -600 0 1 {name=p0 lab=VDD}
C {iopin.sym} -40 600 0 1 {name=p1 lab=VSS}
C {ipin.sym} -40 -500 0 0 {name=p2 lab=INP}
C {ipin.sym} -40 -470 0 0 {name=p3 lab=INN}
C {ipin.sym} -40 -440 0 0 {name=p4 lab=REFP}
C {ipin.sym} -40 -410 0 0 {name=p5 lab=REFN}
C {ipin.sym} -40 -380 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} -40 -350 0 0 {name=p7 lab=TRIM5}
C {ipin.sym} -40 -320 0 0 {name=p8 lab=TRIM4}
C {ipin.sym} -40 -290 0 0 {name=p9 lab=TRIM3}
C {ipin.sym} -40 -260 0 0 {name=p10 lab=TRIM2}
C {ipin.sym} -40 -230 0 0 {name=p11 lab=TRIM1}
C {ipin.sym} -40 -200 0 0 {name=p12 lab=TRIM0}
C {opin.sym} 60 -140 0 0 {name=p13 lab=OUTP}
C {opin.sym} 60 -100 0 0 {name=p14 lab=OUTN}
C {sg13g2_pr/rppd.sym} 160 -300 0 0 {name=RLN w=1u l=13.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load 3.5 kohm: gain over 2 at ss_hot, output near 0.74 V at 1.08 V} 0 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 440 -300 0 0 {name=RLP w=1u l=13.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {same as RLN} 460 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MA1 l=0.2u w=24u ng=4 m=1 model="sg13_lv_nmos as=6.12p ad=4.08p ps=26.04u pd=1.36u" spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {held input, 4.8 um2: gain 2.2 at ss_hot and
3.4 mV sigma with its mate; gate load held by 15 slices} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 1 {name=MA2 l=0.2u w=24u ng=4 m=1 model="sg13_lv_nmos as=6.12p ad=4.08p ps=26.04u pd=1.36u" spiceprefix=X}
C {lab_pin.sym} 420 100 0 1 {name=l3 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 380 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tap k, matches MA1} 420 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MTA1 l=0.4u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.4p ad=1.7p ps=21.36u pd=0.68u" spiceprefix=X}
C {lab_pin.sym} 280 260 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MTA2 l=0.4u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.4p ad=1.7p ps=21.36u pd=0.68u" spiceprefix=X}
C {lab_pin.sym} 380 260 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 320 0 0 {name=l7 sig_type=std_logic lab=NBIAS}
T {two units of the 50 uA bias device, 100 uA a pair;
saturated at ss_cold with the pair at 0.66 V} 160 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MB1 l=0.2u w=24u ng=4 m=1 model="sg13_lv_nmos as=6.12p ad=4.08p ps=26.04u pd=1.36u" spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} 720 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {same as MA1} 600 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 1 {name=MB2 l=0.2u w=24u ng=4 m=1 model="sg13_lv_nmos as=6.12p ad=4.08p ps=26.04u pd=1.36u" spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l10 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 880 100 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {tap 16 - k, matches MB1} 920 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 260 0 0 {name=MTB1 l=0.4u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.4p ad=1.7p ps=21.36u pd=0.68u" spiceprefix=X}
C {lab_pin.sym} 780 260 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 260 0 0 {name=MTB2 l=0.4u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.4p ad=1.7p ps=21.36u pd=0.68u" spiceprefix=X}
C {lab_pin.sym} 880 260 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 320 0 0 {name=l14 sig_type=std_logic lab=NBIAS}
T {same as MTA1 and MTA2} 760 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -150 0 0 {name=MNA l=0.2u w=12u ng=2 m=1 model="sg13_lv_nmos as=4.08p ad=2.04p ps=25.36u pd=0.68u" spiceprefix=X}
C {lab_pin.sym} 520 -150 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 560 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {neutralizes the gate-drain charge of MA1 on the held input;
half its width, 10u leaves -0.7 mV} 480 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -150 0 0 {name=MNB l=0.2u w=12u ng=2 m=1 model="sg13_lv_nmos as=4.08p ad=2.04p ps=25.36u pd=0.68u" spiceprefix=X}
C {lab_pin.sym} 940 -150 0 0 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} 980 -150 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {same for MB1} 920 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 60 -140 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 60 -100 0 1 {name=l20 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1020 0 0 1 {name=l21 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 720 -40 0 1 {name=l22 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 300 180 3 0 {name=l23 sig_type=std_logic lab=SA}
C {lab_pin.sym} 800 180 3 0 {name=l24 sig_type=std_logic lab=SB}
N 1200 -600 1200 -480 {lab=VDD}
N 1200 -420 1200 -330 {lab=BP4}
N 1200 -270 1200 -200 {lab=OUTP}
N 1320 -600 1320 -480 {lab=VDD}
N 1320 -420 1320 -330 {lab=BP3}
N 1320 -270 1320 -200 {lab=OUTP}
N 1440 -600 1440 -480 {lab=VDD}
N 1440 -420 1440 -330 {lab=BP2}
N 1440 -270 1440 -200 {lab=OUTP}
N 1560 -600 1560 -480 {lab=VDD}
N 1560 -420 1560 -330 {lab=BP1}
N 1560 -270 1560 -200 {lab=OUTP}
N 1680 -600 1680 -480 {lab=VDD}
N 1680 -420 1680 -330 {lab=BP0}
N 1680 -270 1680 -200 {lab=OUTP}
N 1160 -200 1200 -200 {lab=OUTP}
N 1200 -200 1320 -200 {lab=OUTP}
N 1320 -200 1440 -200 {lab=OUTP}
N 1440 -200 1560 -200 {lab=OUTP}
N 1560 -200 1680 -200 {lab=OUTP}
N 1900 -600 1900 -480 {lab=VDD}
N 1900 -420 1900 -330 {lab=BN4}
N 1900 -270 1900 -200 {lab=OUTN}
N 2020 -600 2020 -480 {lab=VDD}
N 2020 -420 2020 -330 {lab=BN3}
N 2020 -270 2020 -200 {lab=OUTN}
N 2140 -600 2140 -480 {lab=VDD}
N 2140 -420 2140 -330 {lab=BN2}
N 2140 -270 2140 -200 {lab=OUTN}
N 2260 -600 2260 -480 {lab=VDD}
N 2260 -420 2260 -330 {lab=BN1}
N 2260 -270 2260 -200 {lab=OUTN}
N 2380 -600 2380 -480 {lab=VDD}
N 2380 -420 2380 -330 {lab=BN0}
N 2380 -270 2380 -200 {lab=OUTN}
N 1860 -200 1900 -200 {lab=OUTN}
N 1900 -200 2020 -200 {lab=OUTN}
N 2020 -200 2140 -200 {lab=OUTN}
N 2140 -200 2260 -200 {lab=OUTN}
N 2260 -200 2380 -200 {lab=OUTN}
C {lab_pin.sym} 1160 -200 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1860 -200 0 0 {name=l31 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 1200 -450 0 0 {name=RP4 w=0.5u l=28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -300 0 0 {name=SP4 l=0.13u w=4u ng=1 m=1 model="sg13_lv_pmos as=1.36p ad=1.36p ps=8.68u pd=8.68u" spiceprefix=X}
C {lab_pin.sym} 1160 -300 0 0 {name=l32 sig_type=std_logic lab=GP4}
C {lab_pin.sym} 1200 -300 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1320 -450 0 0 {name=RP3 w=0.5u l=56u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=SP3 l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l34 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1320 -300 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1440 -450 0 0 {name=RP2 w=0.5u l=112u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -300 0 0 {name=SP2 l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
C {lab_pin.sym} 1400 -300 0 0 {name=l36 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 1440 -300 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1560 -450 0 0 {name=RP1 w=0.5u l=224u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -300 0 0 {name=SP1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_pmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 1520 -300 0 0 {name=l38 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1560 -300 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1680 -450 0 0 {name=RP0 w=0.5u l=448u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -300 0 0 {name=SP0 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {lab_pin.sym} 1640 -300 0 0 {name=l40 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 1680 -300 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {binary branches: 16, 8, 4, 2 and 1 units of 0.0126 of the load's conductance,
28 um squares of 0.5 um rppd in series, for 26 mV reach at ss_cold
and steps under 1.7 mV at ss_hot} 1140 -560 0 0 0.15 0.15 {}
T {switches at the drain end, binary widths down to 0.3 um,
each under 5 percent of its branch at ss_cold} 1140 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1900 -450 0 0 {name=RN4 w=0.5u l=28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -300 0 0 {name=SN4 l=0.13u w=4u ng=1 m=1 model="sg13_lv_pmos as=1.36p ad=1.36p ps=8.68u pd=8.68u" spiceprefix=X}
C {lab_pin.sym} 1860 -300 0 0 {name=l42 sig_type=std_logic lab=GN4}
C {lab_pin.sym} 1900 -300 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2020 -450 0 0 {name=RN3 w=0.5u l=56u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=SN3 l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l44 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 2020 -300 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2140 -450 0 0 {name=RN2 w=0.5u l=112u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -300 0 0 {name=SN2 l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
C {lab_pin.sym} 2100 -300 0 0 {name=l46 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 2140 -300 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2260 -450 0 0 {name=RN1 w=0.5u l=224u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -300 0 0 {name=SN1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_pmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 2220 -300 0 0 {name=l48 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 2260 -300 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2380 -450 0 0 {name=RN0 w=0.5u l=448u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -300 0 0 {name=SN0 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {lab_pin.sym} 2340 -300 0 0 {name=l50 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 2380 -300 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {mirror of the OUTP bank} 1840 -160 0 0 0.15 0.15 {}
N 1060 200 3300 200 {lab=VDD}
C {lab_pin.sym} 1060 200 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {decode: static inputs, minimum devices; GN and GP low turn a branch on} 1060 140 0 0 0.15 0.15 {}
N 1120 200 1120 230 {lab=VDD}
N 1120 290 1120 320 {lab=SIGNB}
N 1120 320 1120 350 {lab=SIGNB}
N 1120 410 1120 600 {lab=VSS}
N 1080 260 1080 380 {lab=TRIM5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=MI5P l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_pmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 380 0 0 {name=MI5N l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_nmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {lab_pin.sym} 1120 260 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 380 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 320 0 0 {name=l63 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 1120 320 0 1 {name=l64 sig_type=std_logic lab=SIGNB}
T {sign inverter} 1060 540 0 0 0.15 0.15 {}
N 1320 200 1320 230 {lab=VDD}
N 1400 200 1400 230 {lab=VDD}
N 1320 290 1320 320 {lab=GN4}
N 1400 290 1400 320 {lab=GN4}
N 1320 320 1400 320 {lab=GN4}
N 1320 320 1320 350 {lab=GN4}
N 1320 410 1320 420 {lab=XN4}
N 1320 420 1320 430 {lab=XN4}
N 1320 490 1320 600 {lab=VSS}
N 1280 260 1280 380 {lab=TRIM5}
N 1360 260 1360 520 {lab=TRIM4}
N 1360 520 1260 520 {lab=TRIM4}
N 1260 520 1260 460 {lab=TRIM4}
N 1260 460 1280 460 {lab=TRIM4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MDN4P1 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 260 0 0 {name=MDN4P2 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 380 0 0 {name=MDN4N1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 460 0 0 {name=MDN4N2 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 1320 260 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 260 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 380 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 460 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 320 0 0 {name=l74 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 1260 490 0 0 {name=l75 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1400 320 0 1 {name=l76 sig_type=std_logic lab=GN4}
C {lab_pin.sym} 1320 420 0 1 {name=l77 sig_type=std_logic lab=XN4}
T {NAND2, sign 1} 1260 540 0 0 0.15 0.15 {}
N 1520 200 1520 230 {lab=VDD}
N 1600 200 1600 230 {lab=VDD}
N 1520 290 1520 320 {lab=GP4}
N 1600 290 1600 320 {lab=GP4}
N 1520 320 1600 320 {lab=GP4}
N 1520 320 1520 350 {lab=GP4}
N 1520 410 1520 420 {lab=XP4}
N 1520 420 1520 430 {lab=XP4}
N 1520 490 1520 600 {lab=VSS}
N 1480 260 1480 380 {lab=SIGNB}
N 1560 260 1560 520 {lab=TRIM4}
N 1560 520 1460 520 {lab=TRIM4}
N 1460 520 1460 460 {lab=TRIM4}
N 1460 460 1480 460 {lab=TRIM4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MDP4P1 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 260 0 0 {name=MDP4P2 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 380 0 0 {name=MDP4N1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 460 0 0 {name=MDP4N2 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 1520 260 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 260 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 380 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 460 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 320 0 0 {name=l84 sig_type=std_logic lab=SIGNB}
C {lab_pin.sym} 1460 490 0 0 {name=l85 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1600 320 0 1 {name=l86 sig_type=std_logic lab=GP4}
C {lab_pin.sym} 1520 420 0 1 {name=l87 sig_type=std_logic lab=XP4}
T {NAND2, sign 0} 1460 540 0 0 0.15 0.15 {}
N 1720 200 1720 230 {lab=VDD}
N 1800 200 1800 230 {lab=VDD}
N 1720 290 1720 320 {lab=GN3}
N 1800 290 1800 320 {lab=GN3}
N 1720 320 1800 320 {lab=GN3}
N 1720 320 1720 350 {lab=GN3}
N 1720 410 1720 420 {lab=XN3}
N 1720 420 1720 430 {lab=XN3}
N 1720 490 1720 600 {lab=VSS}
N 1680 260 1680 380 {lab=TRIM5}
N 1760 260 1760 520 {lab=TRIM3}
N 1760 520 1660 520 {lab=TRIM3}
N 1660 520 1660 460 {lab=TRIM3}
N 1660 460 1680 460 {lab=TRIM3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=MDN3P1 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 260 0 0 {name=MDN3P2 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 380 0 0 {name=MDN3N1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 460 0 0 {name=MDN3N2 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 1720 260 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 260 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 380 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 460 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 320 0 0 {name=l94 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 1660 490 0 0 {name=l95 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1800 320 0 1 {name=l96 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 1720 420 0 1 {name=l97 sig_type=std_logic lab=XN3}
T {NAND2, sign 1} 1660 540 0 0 0.15 0.15 {}
N 1920 200 1920 230 {lab=VDD}
N 2000 200 2000 230 {lab=VDD}
N 1920 290 1920 320 {lab=GP3}
N 2000 290 2000 320 {lab=GP3}
N 1920 320 2000 320 {lab=GP3}
N 1920 320 1920 350 {lab=GP3}
N 1920 410 1920 420 {lab=XP3}
N 1920 420 1920 430 {lab=XP3}
N 1920 490 1920 600 {lab=VSS}
N 1880 260 1880 380 {lab=SIGNB}
N 1960 260 1960 520 {lab=TRIM3}
N 1960 520 1860 520 {lab=TRIM3}
N 1860 520 1860 460 {lab=TRIM3}
N 1860 460 1880 460 {lab=TRIM3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 260 0 0 {name=MDP3P1 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 260 0 0 {name=MDP3P2 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 380 0 0 {name=MDP3N1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 460 0 0 {name=MDP3N2 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 1920 260 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 260 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 380 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 460 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 320 0 0 {name=l104 sig_type=std_logic lab=SIGNB}
C {lab_pin.sym} 1860 490 0 0 {name=l105 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2000 320 0 1 {name=l106 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1920 420 0 1 {name=l107 sig_type=std_logic lab=XP3}
T {NAND2, sign 0} 1860 540 0 0 0.15 0.15 {}
N 2120 200 2120 230 {lab=VDD}
N 2200 200 2200 230 {lab=VDD}
N 2120 290 2120 320 {lab=GN2}
N 2200 290 2200 320 {lab=GN2}
N 2120 320 2200 320 {lab=GN2}
N 2120 320 2120 350 {lab=GN2}
N 2120 410 2120 420 {lab=XN2}
N 2120 420 2120 430 {lab=XN2}
N 2120 490 2120 600 {lab=VSS}
N 2080 260 2080 380 {lab=TRIM5}
N 2160 260 2160 520 {lab=TRIM2}
N 2160 520 2060 520 {lab=TRIM2}
N 2060 520 2060 460 {lab=TRIM2}
N 2060 460 2080 460 {lab=TRIM2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MDN2P1 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 260 0 0 {name=MDN2P2 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 380 0 0 {name=MDN2N1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 460 0 0 {name=MDN2N2 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 2120 260 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 260 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 380 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 460 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 320 0 0 {name=l114 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 2060 490 0 0 {name=l115 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2200 320 0 1 {name=l116 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 2120 420 0 1 {name=l117 sig_type=std_logic lab=XN2}
T {NAND2, sign 1} 2060 540 0 0 0.15 0.15 {}
N 2320 200 2320 230 {lab=VDD}
N 2400 200 2400 230 {lab=VDD}
N 2320 290 2320 320 {lab=GP2}
N 2400 290 2400 320 {lab=GP2}
N 2320 320 2400 320 {lab=GP2}
N 2320 320 2320 350 {lab=GP2}
N 2320 410 2320 420 {lab=XP2}
N 2320 420 2320 430 {lab=XP2}
N 2320 490 2320 600 {lab=VSS}
N 2280 260 2280 380 {lab=SIGNB}
N 2360 260 2360 520 {lab=TRIM2}
N 2360 520 2260 520 {lab=TRIM2}
N 2260 520 2260 460 {lab=TRIM2}
N 2260 460 2280 460 {lab=TRIM2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=MDP2P1 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 260 0 0 {name=MDP2P2 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 380 0 0 {name=MDP2N1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 460 0 0 {name=MDP2N2 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 2320 260 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 260 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 380 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 460 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 320 0 0 {name=l124 sig_type=std_logic lab=SIGNB}
C {lab_pin.sym} 2260 490 0 0 {name=l125 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2400 320 0 1 {name=l126 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 2320 420 0 1 {name=l127 sig_type=std_logic lab=XP2}
T {NAND2, sign 0} 2260 540 0 0 0.15 0.15 {}
N 2520 200 2520 230 {lab=VDD}
N 2600 200 2600 230 {lab=VDD}
N 2520 290 2520 320 {lab=GN1}
N 2600 290 2600 320 {lab=GN1}
N 2520 320 2600 320 {lab=GN1}
N 2520 320 2520 350 {lab=GN1}
N 2520 410 2520 420 {lab=XN1}
N 2520 420 2520 430 {lab=XN1}
N 2520 490 2520 600 {lab=VSS}
N 2480 260 2480 380 {lab=TRIM5}
N 2560 260 2560 520 {lab=TRIM1}
N 2560 520 2460 520 {lab=TRIM1}
N 2460 520 2460 460 {lab=TRIM1}
N 2460 460 2480 460 {lab=TRIM1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 260 0 0 {name=MDN1P1 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 260 0 0 {name=MDN1P2 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 380 0 0 {name=MDN1N1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 460 0 0 {name=MDN1N2 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 2520 260 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2600 260 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 380 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 460 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 320 0 0 {name=l134 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 2460 490 0 0 {name=l135 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2600 320 0 1 {name=l136 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 2520 420 0 1 {name=l137 sig_type=std_logic lab=XN1}
T {NAND2, sign 1} 2460 540 0 0 0.15 0.15 {}
N 2720 200 2720 230 {lab=VDD}
N 2800 200 2800 230 {lab=VDD}
N 2720 290 2720 320 {lab=GP1}
N 2800 290 2800 320 {lab=GP1}
N 2720 320 2800 320 {lab=GP1}
N 2720 320 2720 350 {lab=GP1}
N 2720 410 2720 420 {lab=XP1}
N 2720 420 2720 430 {lab=XP1}
N 2720 490 2720 600 {lab=VSS}
N 2680 260 2680 380 {lab=SIGNB}
N 2760 260 2760 520 {lab=TRIM1}
N 2760 520 2660 520 {lab=TRIM1}
N 2660 520 2660 460 {lab=TRIM1}
N 2660 460 2680 460 {lab=TRIM1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 260 0 0 {name=MDP1P1 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 260 0 0 {name=MDP1P2 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 380 0 0 {name=MDP1N1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 460 0 0 {name=MDP1N2 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 2720 260 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 260 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 380 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 460 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 320 0 0 {name=l144 sig_type=std_logic lab=SIGNB}
C {lab_pin.sym} 2660 490 0 0 {name=l145 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2800 320 0 1 {name=l146 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 2720 420 0 1 {name=l147 sig_type=std_logic lab=XP1}
T {NAND2, sign 0} 2660 540 0 0 0.15 0.15 {}
N 2920 200 2920 230 {lab=VDD}
N 3000 200 3000 230 {lab=VDD}
N 2920 290 2920 320 {lab=GN0}
N 3000 290 3000 320 {lab=GN0}
N 2920 320 3000 320 {lab=GN0}
N 2920 320 2920 350 {lab=GN0}
N 2920 410 2920 420 {lab=XN0}
N 2920 420 2920 430 {lab=XN0}
N 2920 490 2920 600 {lab=VSS}
N 2880 260 2880 380 {lab=TRIM5}
N 2960 260 2960 520 {lab=TRIM0}
N 2960 520 2860 520 {lab=TRIM0}
N 2860 520 2860 460 {lab=TRIM0}
N 2860 460 2880 460 {lab=TRIM0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 260 0 0 {name=MDN0P1 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 260 0 0 {name=MDN0P2 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 380 0 0 {name=MDN0N1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 460 0 0 {name=MDN0N2 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 2920 260 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 260 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 380 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 460 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 320 0 0 {name=l154 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 2860 490 0 0 {name=l155 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 3000 320 0 1 {name=l156 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 2920 420 0 1 {name=l157 sig_type=std_logic lab=XN0}
T {NAND2, sign 1} 2860 540 0 0 0.15 0.15 {}
N 3120 200 3120 230 {lab=VDD}
N 3200 200 3200 230 {lab=VDD}
N 3120 290 3120 320 {lab=GP0}
N 3200 290 3200 320 {lab=GP0}
N 3120 320 3200 320 {lab=GP0}
N 3120 320 3120 350 {lab=GP0}
N 3120 410 3120 420 {lab=XP0}
N 3120 420 3120 430 {lab=XP0}
N 3120 490 3120 600 {lab=VSS}
N 3080 260 3080 380 {lab=SIGNB}
N 3160 260 3160 520 {lab=TRIM0}
N 3160 520 3060 520 {lab=TRIM0}
N 3060 520 3060 460 {lab=TRIM0}
N 3060 460 3080 460 {lab=TRIM0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 260 0 0 {name=MDP0P1 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 260 0 0 {name=MDP0P2 l=0.13u w=0.3u ng=1 m=1 model="sg13_lv_pmos as=0.102p ad=0.102p ps=1.28u pd=1.28u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 380 0 0 {name=MDP0N1 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 460 0 0 {name=MDP0N2 l=0.13u w=0.5u ng=1 m=1 model="sg13_lv_nmos as=0.17p ad=0.17p ps=1.68u pd=1.68u" spiceprefix=X}
C {lab_pin.sym} 3120 260 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 260 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 380 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 460 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 320 0 0 {name=l164 sig_type=std_logic lab=SIGNB}
C {lab_pin.sym} 3060 490 0 0 {name=l165 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 3200 320 0 1 {name=l166 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 3120 420 0 1 {name=l167 sig_type=std_logic lab=XP0}
T {NAND2, sign 0} 3060 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 -380 0 1 {name=l200 sig_type=std_logic lab=BP4}
C {lab_pin.sym} 1320 -380 0 1 {name=l201 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 1440 -380 0 1 {name=l202 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1560 -380 0 1 {name=l203 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1680 -380 0 1 {name=l204 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 1900 -380 0 1 {name=l205 sig_type=std_logic lab=BN4}
C {lab_pin.sym} 2020 -380 0 1 {name=l206 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 2140 -380 0 1 {name=l207 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 2260 -380 0 1 {name=l208 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 2380 -380 0 1 {name=l209 sig_type=std_logic lab=BN0}
