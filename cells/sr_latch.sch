v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 180 0 0 {name=p2 lab=SET}
C {ipin.sym} -200 220 0 0 {name=p3 lab=RESET}
C {opin.sym} -200 260 0 0 {name=p4 lab=Q}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 400 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 380 0 0 {name=l1 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 140 420 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 260 400 0 1 {name=l3 sig_type=std_logic lab=Q}
T {NOR pair holds while both inputs rest low} 140 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 400 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 380 0 0 {name=l6 sig_type=std_logic lab=SET}
C {lab_pin.sym} 540 420 0 0 {name=l7 sig_type=std_logic lab=Q}
C {lab_pin.sym} 660 400 0 1 {name=l8 sig_type=std_logic lab=QB}
T {matched load on QB} 540 445 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=Cw0 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 370 0 0 {name=lw0a sig_type=std_logic lab=Q}
C {lab_pin.sym} 1000 430 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 400 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1400 370 0 0 {name=lw1a sig_type=std_logic lab=QB}
C {lab_pin.sym} 1400 430 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 400 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1800 370 0 0 {name=lw2a sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1800 430 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 400 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 2200 370 0 0 {name=lw3a sig_type=std_logic lab=SET}
C {lab_pin.sym} 2200 430 0 0 {name=lw3b sig_type=std_logic lab=VSS}
