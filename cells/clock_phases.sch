v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=FIRE}
C {ipin.sym} -400 160 0 0 {name=p5 lab=PD}
C {opin.sym} 1400 200 0 0 {name=p6 lab=SAMPLE}
C {opin.sym} 1400 240 0 0 {name=p7 lab=STROBE}
C {opin.sym} 1400 280 0 0 {name=p8 lab=CONNECT}
C {opin.sym} 1400 320 0 0 {name=p9 lab=CAPTURE}
T {hold = FIRE and CLK low} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2b_2.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -20 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -60 20 0 0 {name=l11 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 60 0 0 1 {name=l12 sig_type=std_logic lab=hold}
T {x1: x2, FIRE settles while CLK is high} -60 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 250 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 190 -20 0 0 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 190 20 0 0 {name=l14 sig_type=std_logic lab=PD}
C {lab_pin.sym} 310 0 0 1 {name=l15 sig_type=std_logic lab=sample_in}
T {x2: x2, holds in power-down} 190 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 0 0 0 {name=l16 sig_type=std_logic lab=sample_in}
C {lab_pin.sym} 540 0 0 1 {name=l17 sig_type=std_logic lab=sample_b}
T {x3: taper to x16} 440 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 750 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 0 0 0 {name=l18 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 790 0 0 1 {name=l19 sig_type=std_logic lab=SAMPLE}
T {x4: x16 for the switch drivers} 690 70 0 0 0.2 0.2 {}
T {strobe after a fixed delay, ended by CONNECT} 0 200 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 0 350 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 350 0 0 {name=l20 sig_type=std_logic lab=hold}
C {lab_pin.sym} 40 350 0 1 {name=l21 sig_type=std_logic lab=hold_late}
T {x5: sets the strobe delay after SAMPLE} -60 420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 250 350 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 190 310 0 0 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} 190 350 0 0 {name=l23 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 190 390 0 0 {name=l24 sig_type=std_logic lab=CONNECT}
C {lab_pin.sym} 310 350 0 1 {name=l25 sig_type=std_logic lab=strobe_b}
T {x6: falls only after CONNECT is low} 190 420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 500 350 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 350 0 0 {name=l26 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 540 350 0 1 {name=l27 sig_type=std_logic lab=strobe_in}
T {x7: taper to x16} 440 420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 750 350 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 350 0 0 {name=l28 sig_type=std_logic lab=strobe_in}
C {lab_pin.sym} 790 350 0 1 {name=l29 sig_type=std_logic lab=strobe_mid}
T {x8: taper to x16} 690 420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1000 350 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 350 0 0 {name=l30 sig_type=std_logic lab=strobe_mid}
C {lab_pin.sym} 1040 350 0 1 {name=l31 sig_type=std_logic lab=STROBE}
T {x9: x16 for 15 comparators} 940 420 0 0 0.2 0.2 {}
T {connect low around the rising CLK edge} 0 550 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 0 700 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 700 0 0 {name=l32 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 700 0 1 {name=l33 sig_type=std_logic lab=clock_late}
T {x10: sets the connect low time} -60 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2b_2.sym} 250 700 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 190 680 0 0 {name=l34 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 190 720 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 310 700 0 1 {name=l36 sig_type=std_logic lab=connect_in}
T {x11: x2 into the taper} 190 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 700 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 700 0 0 {name=l37 sig_type=std_logic lab=connect_in}
C {lab_pin.sym} 540 700 0 1 {name=l38 sig_type=std_logic lab=connect_b}
T {x12: taper to x16} 440 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 750 700 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 710 700 0 0 {name=l39 sig_type=std_logic lab=connect_b}
C {lab_pin.sym} 790 700 0 1 {name=l40 sig_type=std_logic lab=CONNECT}
T {x13: x16 for 15 comparators} 690 770 0 0 0.2 0.2 {}
T {capture} 0 900 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 1050 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1050 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 1050 0 1 {name=l42 sig_type=std_logic lab=CAPTURE}
T {x14: x2 for the encoder's flip-flops} -60 1120 0 0 0.2 0.2 {}
T {wire estimates} 1300 300 0 0 0.3 0.3 {}
C {capa.sym} 1300 450 0 0 {name=C43 m=1 value=4f}
C {lab_pin.sym} 1300 420 0 0 {name=l44 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1300 480 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {capa.sym} 1380 450 0 0 {name=C46 m=1 value=2f}
C {lab_pin.sym} 1380 420 0 0 {name=l47 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1380 480 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {capa.sym} 1460 450 0 0 {name=C49 m=1 value=1f}
C {lab_pin.sym} 1460 420 0 0 {name=l50 sig_type=std_logic lab=sample_in}
C {lab_pin.sym} 1460 480 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {capa.sym} 1540 450 0 0 {name=C52 m=1 value=1f}
C {lab_pin.sym} 1540 420 0 0 {name=l53 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1540 480 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} 1620 450 0 0 {name=C55 m=1 value=30f}
C {lab_pin.sym} 1620 420 0 0 {name=l56 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 1620 480 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {capa.sym} 1700 450 0 0 {name=C58 m=1 value=1f}
C {lab_pin.sym} 1700 420 0 0 {name=l59 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1700 480 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} 1780 450 0 0 {name=C61 m=1 value=1f}
C {lab_pin.sym} 1780 420 0 0 {name=l62 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1780 480 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {capa.sym} 1860 450 0 0 {name=C64 m=1 value=1f}
C {lab_pin.sym} 1860 420 0 0 {name=l65 sig_type=std_logic lab=strobe_in}
C {lab_pin.sym} 1860 480 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 600 0 0 {name=C67 m=1 value=1f}
C {lab_pin.sym} 1300 570 0 0 {name=l68 sig_type=std_logic lab=strobe_mid}
C {lab_pin.sym} 1300 630 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {capa.sym} 1380 600 0 0 {name=C70 m=1 value=50f}
C {lab_pin.sym} 1380 570 0 0 {name=l71 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1380 630 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {capa.sym} 1460 600 0 0 {name=C73 m=1 value=1f}
C {lab_pin.sym} 1460 570 0 0 {name=l74 sig_type=std_logic lab=clock_late}
C {lab_pin.sym} 1460 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {capa.sym} 1540 600 0 0 {name=C76 m=1 value=1f}
C {lab_pin.sym} 1540 570 0 0 {name=l77 sig_type=std_logic lab=connect_in}
C {lab_pin.sym} 1540 630 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {capa.sym} 1620 600 0 0 {name=C79 m=1 value=1f}
C {lab_pin.sym} 1620 570 0 0 {name=l80 sig_type=std_logic lab=connect_b}
C {lab_pin.sym} 1620 630 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {capa.sym} 1700 600 0 0 {name=C82 m=1 value=50f}
C {lab_pin.sym} 1700 570 0 0 {name=l83 sig_type=std_logic lab=CONNECT}
C {lab_pin.sym} 1700 630 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {capa.sym} 1780 600 0 0 {name=C85 m=1 value=10f}
C {lab_pin.sym} 1780 570 0 0 {name=l86 sig_type=std_logic lab=CAPTURE}
C {lab_pin.sym} 1780 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
