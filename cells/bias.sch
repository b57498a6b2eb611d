v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=IBIAS}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=PD}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M_diode l=0.4u w=10u ng=2 m=1 model="sg13_lv_nmos as=3.4p ad=1.7p ps=21.4u pd=10.7u" spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {mirror unit, half a preamp tail} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R_line w=2e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=l12 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 400 230 0 1 {name=l13 sig_type=std_logic lab=NBIAS}
T {100 ohm keeps tail kickback off the diode} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M_off l=0.13u w=1u ng=1 m=1 model="sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l16 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l17 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 820 230 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {clears NBIAS in power-down} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C_decouple model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l22 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {0.8 pF, with 60 tail gates about 3 pF} 1260 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 200 0 0 {name=c_ibias m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 200 0 0 {name=c_nbias m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l29 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l30 sig_type=std_logic lab=VSS}
