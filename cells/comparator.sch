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
C {ipin.sym} -200 620 0 0 {name=p13 lab=STROBE}
C {ipin.sym} -200 660 0 0 {name=p14 lab=CONNECT}
C {opin.sym} -200 700 0 0 {name=p15 lab=Q}
C {cells/preamp.sym} 200 400 0 0 {name=x1}
C {lab_pin.sym} 100 260 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 280 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 300 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 100 320 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} 100 340 0 0 {name=l5 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 100 360 0 0 {name=l6 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 100 380 0 0 {name=l7 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 100 400 0 0 {name=l8 sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 100 420 0 0 {name=l9 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 100 440 0 0 {name=l10 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 100 460 0 0 {name=l11 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 100 480 0 0 {name=l12 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 100 500 0 0 {name=l13 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 100 520 0 0 {name=l14 sig_type=std_logic lab=PREP}
C {lab_pin.sym} 100 540 0 0 {name=l15 sig_type=std_logic lab=PREN}
C {cells/latch.sym} 600 400 0 0 {name=x2}
C {lab_pin.sym} 500 330 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 350 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 370 0 0 {name=l19 sig_type=std_logic lab=PREP}
C {lab_pin.sym} 500 390 0 0 {name=l20 sig_type=std_logic lab=PREN}
C {lab_pin.sym} 500 410 0 0 {name=l21 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 500 430 0 0 {name=l22 sig_type=std_logic lab=CONNECT}
C {lab_pin.sym} 500 450 0 0 {name=l23 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 500 470 0 0 {name=l24 sig_type=std_logic lab=LATN}
C {cells/sr_latch.sym} 1000 400 0 0 {name=x3}
C {lab_pin.sym} 900 360 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 380 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 400 0 0 {name=l28 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 900 420 0 0 {name=l29 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 900 440 0 0 {name=l30 sig_type=std_logic lab=Q}
C {capa.sym} 1400 400 0 0 {name=Cw0 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1400 370 0 0 {name=lw0a sig_type=std_logic lab=CONNECT}
C {lab_pin.sym} 1400 430 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1800 370 0 0 {name=lw1a sig_type=std_logic lab=INN}
C {lab_pin.sym} 1800 430 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 400 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2200 370 0 0 {name=lw2a sig_type=std_logic lab=INP}
C {lab_pin.sym} 2200 430 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 400 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2600 370 0 0 {name=lw3a sig_type=std_logic lab=LATN}
C {lab_pin.sym} 2600 430 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {capa.sym} 3000 400 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 3000 370 0 0 {name=lw4a sig_type=std_logic lab=LATP}
C {lab_pin.sym} 3000 430 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {capa.sym} 200 900 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 200 870 0 0 {name=lw5a sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 200 930 0 0 {name=lw5b sig_type=std_logic lab=VSS}
C {capa.sym} 600 900 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="wire"}
C {lab_pin.sym} 600 870 0 0 {name=lw6a sig_type=std_logic lab=PREN}
C {lab_pin.sym} 600 930 0 0 {name=lw6b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 900 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 870 0 0 {name=lw7a sig_type=std_logic lab=PREP}
C {lab_pin.sym} 1000 930 0 0 {name=lw7b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 900 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1400 870 0 0 {name=lw8a sig_type=std_logic lab=Q}
C {lab_pin.sym} 1400 930 0 0 {name=lw8b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 900 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1800 870 0 0 {name=lw9a sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1800 930 0 0 {name=lw9b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 900 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2200 870 0 0 {name=lw10a sig_type=std_logic lab=REFP}
C {lab_pin.sym} 2200 930 0 0 {name=lw10b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 900 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 2600 870 0 0 {name=lw11a sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 2600 930 0 0 {name=lw11b sig_type=std_logic lab=VSS}
C {capa.sym} 3000 900 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 3000 870 0 0 {name=lw12a sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 3000 930 0 0 {name=lw12b sig_type=std_logic lab=VSS}
C {capa.sym} 200 1400 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 200 1370 0 0 {name=lw13a sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 200 1430 0 0 {name=lw13b sig_type=std_logic lab=VSS}
C {capa.sym} 600 1400 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 600 1370 0 0 {name=lw14a sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 600 1430 0 0 {name=lw14b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 1400 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 1370 0 0 {name=lw15a sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1000 1430 0 0 {name=lw15b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 1400 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1400 1370 0 0 {name=lw16a sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1400 1430 0 0 {name=lw16b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1400 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1800 1370 0 0 {name=lw17a sig_type=std_logic lab=TRIM5}
C {lab_pin.sym} 1800 1430 0 0 {name=lw17b sig_type=std_logic lab=VSS}
