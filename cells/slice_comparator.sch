v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator slice: preamp, latch regenerating in the track phase, SR latch holding Q} 100 -380 0 0 0.3 0.3 {}
N 40 -300 1240 -300 {lab=VDD}
N 40 300 1240 300 {lab=VSS}
N 300 -300 300 -170 {lab=VDD}
N 300 170 300 300 {lab=VSS}
N 700 -300 700 -100 {lab=VDD}
N 700 100 700 300 {lab=VSS}
N 100 -100 200 -100 {lab=INP}
N 100 -80 200 -80 {lab=INN}
N 100 -60 200 -60 {lab=REFP}
N 100 -40 200 -40 {lab=REFN}
N 100 -20 200 -20 {lab=NBIAS}
N 100 0 200 0 {lab=TRIM5}
N 100 20 200 20 {lab=TRIM4}
N 100 40 200 40 {lab=TRIM3}
N 100 60 200 60 {lab=TRIM2}
N 100 80 200 80 {lab=TRIM1}
N 100 100 200 100 {lab=TRIM0}
N 400 -20 600 -20 {lab=PREP}
N 400 20 600 20 {lab=PREN}
N 500 40 600 40 {lab=STROBE}
N 500 60 600 60 {lab=CONNECT}
N 800 -20 860 -20 {lab=LATP}
N 860 -20 860 100 {lab=LATP}
N 860 100 1000 100 {lab=LATP}
N 800 20 840 20 {lab=LATN}
N 840 20 840 120 {lab=LATN}
N 840 120 1000 120 {lab=LATN}
N 1000 60 980 60 {lab=VDD}
N 980 60 980 -300 {lab=VDD}
N 1000 80 940 80 {lab=VSS}
N 940 80 940 300 {lab=VSS}
N 1000 140 970 140 {lab=Q}
N 970 140 970 220 {lab=Q}
N 970 220 1200 220 {lab=Q}
C {iopin.sym} 40 -300 0 1 {name=p0 lab=VDD}
C {iopin.sym} 40 300 0 1 {name=p1 lab=VSS}
C {ipin.sym} 100 -100 0 0 {name=p2 lab=INP}
C {ipin.sym} 100 -80 0 0 {name=p3 lab=INN}
C {ipin.sym} 100 -60 0 0 {name=p4 lab=REFP}
C {ipin.sym} 100 -40 0 0 {name=p5 lab=REFN}
C {ipin.sym} 100 -20 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} 100 0 0 0 {name=p7 lab=TRIM5}
C {ipin.sym} 100 20 0 0 {name=p8 lab=TRIM4}
C {ipin.sym} 100 40 0 0 {name=p9 lab=TRIM3}
C {ipin.sym} 100 60 0 0 {name=p10 lab=TRIM2}
C {ipin.sym} 100 80 0 0 {name=p11 lab=TRIM1}
C {ipin.sym} 100 100 0 0 {name=p12 lab=TRIM0}
C {ipin.sym} 500 40 0 0 {name=p13 lab=STROBE}
C {ipin.sym} 500 60 0 0 {name=p14 lab=CONNECT}
C {opin.sym} 1200 220 0 0 {name=p15 lab=Q}
C {cells/slice_preamp.sym} 300 0 0 0 {name=x1}
C {cells/slice_latch.sym} 700 0 0 0 {name=x2}
C {cells/slice_sr_latch.sym} 1100 100 0 0 {name=x3}
C {lab_pin.sym} 500 -20 3 0 {name=l1 sig_type=std_logic lab=PREP}
C {lab_pin.sym} 500 20 1 0 {name=l2 sig_type=std_logic lab=PREN}
C {lab_pin.sym} 900 100 3 0 {name=l3 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 900 120 1 0 {name=l4 sig_type=std_logic lab=LATN}
