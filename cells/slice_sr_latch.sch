v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {NOR pair: holds while SET and RESET both rest low} 0 -380 0 0 0.3 0.3 {}
T {kit nor2_1 sizes, series PMOS 1.12 um} -40 -240 0 0 0.15 0.15 {}
T {same as MP1} -40 -160 0 0 0.15 0.15 {}
T {kit nor2_1 size} 40 90 0 0 0.15 0.15 {}
T {same as MN1} 160 90 0 0 0.15 0.15 {}
T {mirror of MP1} 440 -240 0 0 0.15 0.15 {}
T {mirror of MP2} 440 -160 0 0 0.15 0.15 {}
T {mirror of MN1} 340 90 0 0 0.15 0.15 {}
T {mirror of MN2} 460 90 0 0 0.15 0.15 {}
N 0 -260 600 -260 {lab=VDD}
N 0 80 600 80 {lab=VSS}
N 120 -260 120 -230 {lab=VDD}
N 420 -260 420 -230 {lab=VDD}
N 120 -170 120 -150 {lab=NORQ}
N 420 -170 420 -150 {lab=NORQB}
N 120 -90 120 -10 {lab=Q}
N 120 -50 220 -50 {lab=Q}
N 220 -50 220 -10 {lab=Q}
N 220 -50 300 -50 {lab=Q}
N 300 -160 300 -50 {lab=Q}
N 300 -120 380 -120 {lab=Q}
N 300 -50 300 110 {lab=Q}
N 300 110 460 110 {lab=Q}
N 460 110 460 20 {lab=Q}
N 460 20 480 20 {lab=Q}
N 420 -90 420 -10 {lab=QB}
N 420 -50 520 -50 {lab=QB}
N 520 -50 520 -10 {lab=QB}
N 520 -50 560 -50 {lab=QB}
N 560 -50 560 -290 {lab=QB}
N 560 -290 50 -290 {lab=QB}
N 50 -290 50 -30 {lab=QB}
N 50 -120 80 -120 {lab=QB}
N 50 -30 160 -30 {lab=QB}
N 160 -30 160 20 {lab=QB}
N 160 20 180 20 {lab=QB}
N -60 -200 80 -200 {lab=RESET}
N 20 -200 20 20 {lab=RESET}
N 20 20 80 20 {lab=RESET}
N 360 -320 360 20 {lab=SET}
N 360 -200 380 -200 {lab=SET}
N 360 20 380 20 {lab=SET}
N 120 50 120 80 {lab=VSS}
N 220 50 220 80 {lab=VSS}
N 420 50 420 80 {lab=VSS}
N 520 50 520 80 {lab=VSS}
C {iopin.sym} 0 -260 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 80 0 1 {name=p1 lab=VSS}
C {ipin.sym} 360 -320 1 0 {name=p2 lab=SET}
C {ipin.sym} -60 -200 0 0 {name=p3 lab=RESET}
C {opin.sym} 300 -160 3 0 {name=p4 lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MP1 l=0.13u w=1.12u ng=1 m=1 model="sg13_lv_pmos as=0.381p ad=0.381p ps=2.92u pd=2.92u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MP2 l=0.13u w=1.12u ng=1 m=1 model="sg13_lv_pmos as=0.381p ad=0.381p ps=2.92u pd=2.92u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MN1 l=0.13u w=0.74u ng=1 m=1 model="sg13_lv_nmos as=0.252p ad=0.252p ps=2.16u pd=2.16u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MN2 l=0.13u w=0.74u ng=1 m=1 model="sg13_lv_nmos as=0.252p ad=0.252p ps=2.16u pd=2.16u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP3 l=0.13u w=1.12u ng=1 m=1 model="sg13_lv_pmos as=0.381p ad=0.381p ps=2.92u pd=2.92u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MP4 l=0.13u w=1.12u ng=1 m=1 model="sg13_lv_pmos as=0.381p ad=0.381p ps=2.92u pd=2.92u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MN3 l=0.13u w=0.74u ng=1 m=1 model="sg13_lv_nmos as=0.252p ad=0.252p ps=2.16u pd=2.16u" spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 20 0 0 {name=MN4 l=0.13u w=0.74u ng=1 m=1 model="sg13_lv_nmos as=0.252p ad=0.252p ps=2.16u pd=2.16u" spiceprefix=X}
C {lab_pin.sym} 560 -290 0 1 {name=n1 sig_type=std_logic lab=QB}
C {lab_pin.sym} 120 -170 0 0 {name=n2 sig_type=std_logic lab=NORQ}
C {lab_pin.sym} 420 -170 0 0 {name=n3 sig_type=std_logic lab=NORQB}
C {lab_pin.sym} 120 -200 0 1 {name=b1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -120 0 1 {name=b2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 20 0 1 {name=b3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 20 0 1 {name=b4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=b5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -120 0 1 {name=b6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 20 0 1 {name=b7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 20 0 1 {name=b8 sig_type=std_logic lab=VSS}
