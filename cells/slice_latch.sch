v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {double-tail latch: inputs held by CONNECT, outputs rest low while STROBE is low} 60 -520 0 0 0.3 0.3 {}
N 60 -440 2200 -440 {lab=VDD}
N 60 440 2200 440 {lab=VSS}
N 60 -120 260 -120 {lab=INP}
N 260 -120 260 -90 {lab=INP}
N 260 -30 260 0 {lab=GATEP}
N 260 0 400 0 {lab=GATEP}
N 400 0 480 0 {lab=GATEP}
N 400 0 400 230 {lab=GATEP}
N 60 -160 100 -160 {lab=INN}
N 100 -160 100 -400 {lab=INN}
N 100 -400 1020 -400 {lab=INN}
N 1020 -400 1020 -90 {lab=INN}
N 1020 -30 1020 0 {lab=GATEN}
N 1020 0 880 0 {lab=GATEN}
N 880 0 800 0 {lab=GATEN}
N 880 0 880 230 {lab=GATEN}
N 400 290 400 360 {lab=GATEN}
N 400 360 960 360 {lab=GATEN}
N 960 360 960 100 {lab=GATEN}
N 960 100 880 100 {lab=GATEN}
N 880 290 880 320 {lab=GATEP}
N 880 320 340 320 {lab=GATEP}
N 340 320 340 100 {lab=GATEP}
N 340 100 400 100 {lab=GATEP}
N 520 -440 520 -330 {lab=VDD}
N 520 -270 520 -200 {lab=DRAINN}
N 520 -200 520 -30 {lab=DRAINN}
N 760 -440 760 -330 {lab=VDD}
N 760 -270 760 -200 {lab=DRAINP}
N 760 -200 760 -30 {lab=DRAINP}
N 520 30 520 80 {lab=TAIL1}
N 520 80 640 80 {lab=TAIL1}
N 640 80 760 80 {lab=TAIL1}
N 760 80 760 30 {lab=TAIL1}
N 640 80 640 110 {lab=TAIL1}
N 640 170 640 440 {lab=VSS}
N 1400 -440 1400 -390 {lab=VDD}
N 1400 -330 1400 -300 {lab=TAIL2}
N 1280 -300 1400 -300 {lab=TAIL2}
N 1400 -300 1520 -300 {lab=TAIL2}
N 1280 -300 1280 -270 {lab=TAIL2}
N 1520 -300 1520 -270 {lab=TAIL2}
N 1280 -210 1280 -150 {lab=OUTP}
N 1280 -150 1280 -120 {lab=OUTP}
N 1280 -120 1280 -90 {lab=OUTP}
N 1520 -210 1520 -180 {lab=OUTN}
N 1520 -180 1520 -150 {lab=OUTN}
N 1520 -150 1520 -90 {lab=OUTN}
N 1280 -30 1280 440 {lab=VSS}
N 1520 -30 1520 440 {lab=VSS}
N 1180 -90 1180 -150 {lab=OUTP}
N 1180 -150 1280 -150 {lab=OUTP}
N 1180 -30 1180 440 {lab=VSS}
N 1620 -90 1620 -150 {lab=OUTN}
N 1620 -150 1520 -150 {lab=OUTN}
N 1620 -30 1620 440 {lab=VSS}
N 1240 -240 1240 -180 {lab=OUTN}
N 1240 -180 1240 -60 {lab=OUTN}
N 1240 -180 1520 -180 {lab=OUTN}
N 1520 -180 1800 -180 {lab=OUTN}
N 1560 -240 1560 -120 {lab=OUTP}
N 1560 -120 1560 -60 {lab=OUTP}
N 1280 -120 1560 -120 {lab=OUTP}
N 1560 -120 1800 -120 {lab=OUTP}
N 1920 -440 1920 -330 {lab=VDD}
N 1920 -270 1920 -240 {lab=CONNECTB}
N 1920 -240 1920 -210 {lab=CONNECTB}
N 1920 -240 1960 -240 {lab=CONNECTB}
N 1920 -150 1920 440 {lab=VSS}
N 1880 -300 1880 -240 {lab=CONNECT}
N 1880 -240 1880 -180 {lab=CONNECT}
N 1860 -240 1880 -240 {lab=CONNECT}
N 2120 -440 2120 -330 {lab=VDD}
N 2120 -270 2120 -240 {lab=STROBEB}
N 2120 -240 2120 -210 {lab=STROBEB}
N 2120 -240 2160 -240 {lab=STROBEB}
N 2120 -150 2120 440 {lab=VSS}
N 2080 -300 2080 -240 {lab=STROBE}
N 2080 -240 2080 -180 {lab=STROBE}
N 2060 -240 2080 -240 {lab=STROBE}
C {lab_pin.sym} 330 0 3 0 {name=n1 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 950 0 3 0 {name=n2 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 520 -200 0 0 {name=n3 sig_type=std_logic lab=DRAINN}
C {lab_pin.sym} 760 -200 0 1 {name=n4 sig_type=std_logic lab=DRAINP}
C {lab_pin.sym} 580 80 3 0 {name=n5 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 1340 -300 3 0 {name=n6 sig_type=std_logic lab=TAIL2}
C {iopin.sym} 60 -440 0 1 {name=p0 lab=VDD}
C {iopin.sym} 60 440 0 1 {name=p1 lab=VSS}
C {ipin.sym} 60 -120 0 0 {name=p2 lab=INP}
C {ipin.sym} 60 -160 0 0 {name=p3 lab=INN}
C {ipin.sym} 2060 -240 0 0 {name=p4 lab=STROBE}
C {ipin.sym} 1860 -240 0 0 {name=p5 lab=CONNECT}
C {opin.sym} 1800 -120 0 0 {name=p6 lab=OUTP}
C {opin.sym} 1800 -180 0 0 {name=p7 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MSWP l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {lab_pin.sym} 220 -60 0 0 {name=l1 sig_type=std_logic lab=CONNECTB}
C {lab_pin.sym} 260 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {PMOS: input near 0.74 V, settles in 0.5 ns at ss} 130 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -60 0 1 {name=MSWN l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {lab_pin.sym} 1060 -60 0 1 {name=l3 sig_type=std_logic lab=CONNECTB}
C {lab_pin.sym} 1020 -60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {mirror of MSWP} 1030 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 260 0 0 {name=MEQP l=0.13u w=3u ng=1 m=1 model="sg13_lv_nmos as=1.02p ad=1.02p ps=6.68u pd=6.68u" spiceprefix=X}
C {lab_pin.sym} 360 260 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 260 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {equalizer, on once OUTP is high; the floating gates sink
near 0.3 V while the first stage fires, so an NMOS conducts} 100 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 1 {name=MEQN l=0.13u w=3u ng=1 m=1 model="sg13_lv_nmos as=1.02p ad=1.02p ps=6.68u pd=6.68u" spiceprefix=X}
C {lab_pin.sym} 920 260 0 1 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 260 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {mirror of MEQP, in parallel} 980 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MPRN l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l9 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 520 -300 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {precharge within the reset half period} 400 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 1 {name=MPRP l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {lab_pin.sym} 800 -300 0 1 {name=l11 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 760 -300 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {mirror of MPRN} 780 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1P l=0.4u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.4p ad=1.7p ps=21.36u pd=0.68u" spiceprefix=X}
C {lab_pin.sym} 520 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {input pair, 4 um2 for 2.8 mV sigma} 420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 1 {name=M1N l=0.4u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.4p ad=1.7p ps=21.36u pd=0.68u" spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {mirror of M1P} 780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 140 0 0 {name=MT1 l=0.13u w=2u ng=1 m=1 model="sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {lab_pin.sym} 600 140 0 0 {name=l15 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 640 140 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {first-stage tail, narrow: slower discharge, more first-stage
gain against the SR latch load, shorter delay at ss} 660 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -360 0 0 {name=MT2 l=0.13u w=14u ng=2 m=1 model="sg13_lv_pmos as=4.76p ad=2.38p ps=29.36u pd=0.68u" spiceprefix=X}
C {lab_pin.sym} 1360 -360 0 0 {name=l17 sig_type=std_logic lab=STROBEB}
C {lab_pin.sym} 1400 -360 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {second-stage tail; 14 um meets the delay at 1.08 V,
and at 40 um it and its driver drew three quarters
of the latch supply, much of it through M2P and M2N
before the first stage fell} 1430 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -240 0 0 {name=MCPP l=0.18u w=5u ng=1 m=1 model="sg13_lv_pmos as=1.7p ad=1.7p ps=10.68u pd=10.68u" spiceprefix=X}
C {lab_pin.sym} 1280 -240 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {cross-coupled; L 0.18 um: at
0.13 um its mismatch gave 15 mV
at the latch input; 5 um draws
less against the M2P seed and
gave less offset than 10 um} 1040 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -240 0 1 {name=MCPN l=0.18u w=5u ng=1 m=1 model="sg13_lv_pmos as=1.7p ad=1.7p ps=10.68u pd=10.68u" spiceprefix=X}
C {lab_pin.sym} 1520 -240 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {mirror of MCPP} 1580 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -60 0 0 {name=MCNP l=0.25u w=2u ng=1 m=1 model="sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {lab_pin.sym} 1280 -60 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {cross-coupled, small: less load on the
outputs, faster at ss; little of the offset} 1240 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -60 0 1 {name=MCNN l=0.25u w=2u ng=1 m=1 model="sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {lab_pin.sym} 1520 -60 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {mirror of MCNP} 1500 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -60 0 0 {name=M2P l=0.2u w=4u ng=1 m=1 model="sg13_lv_nmos as=1.36p ad=1.36p ps=8.68u pd=8.68u" spiceprefix=X}
C {lab_pin.sym} 1140 -60 0 0 {name=l23 sig_type=std_logic lab=DRAINN}
C {lab_pin.sym} 1180 -60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {holds OUTP low until DRAINN falls;
seeds against MCPP mismatch, and
3 um gave 5.8 mV of latch offset} 1100 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -60 0 1 {name=M2N l=0.2u w=4u ng=1 m=1 model="sg13_lv_nmos as=1.36p ad=1.36p ps=8.68u pd=8.68u" spiceprefix=X}
C {lab_pin.sym} 1660 -60 0 1 {name=l25 sig_type=std_logic lab=DRAINP}
C {lab_pin.sym} 1620 -60 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {mirror of M2P} 1620 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MCI2 l=0.13u w=2u ng=1 m=1 model="sg13_lv_pmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {lab_pin.sym} 1920 -300 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -180 0 0 {name=MCI1 l=0.13u w=1u ng=1 m=1 model="sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 -240 0 1 {name=l29 sig_type=std_logic lab=CONNECTB}
T {switch gate driver} 1860 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MSI2 l=0.13u w=2.1u ng=1 m=1 model="sg13_lv_pmos as=0.714p ad=0.714p ps=4.88u pd=4.88u" spiceprefix=X}
C {lab_pin.sym} 2120 -300 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -180 0 0 {name=MSI1 l=0.13u w=1.4u ng=1 m=1 model="sg13_lv_nmos as=0.476p ad=0.476p ps=3.48u pd=3.48u" spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 -240 0 1 {name=l32 sig_type=std_logic lab=STROBEB}
T {scaled with the 14 um second tail;
a wider driver gave no shorter delay} 2060 -120 0 0 0.15 0.15 {}
