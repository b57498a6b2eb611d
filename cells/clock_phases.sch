v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -520 0 0 {name=p1 lab=VDD}
C {ipin.sym} -600 -440 0 0 {name=p2 lab=CLK}
C {ipin.sym} -600 -400 0 0 {name=p3 lab=FIRE}
C {ipin.sym} -600 -360 0 0 {name=p4 lab=PD}
C {opin.sym} 400 20 0 0 {name=p5 lab=SAMPLE}
C {opin.sym} 400 250 0 0 {name=p6 lab=CONNECT}
C {opin.sym} 400 430 0 0 {name=p7 lab=STROBE}
C {opin.sym} 400 600 0 0 {name=p8 lab=CAPTURE}
C {iopin.sym} -600 720 0 0 {name=p9 lab=VSS}
N -600 -440 -540 -440 {lab=CLK}
N -600 -400 -500 -400 {lab=FIRE}
N -600 -360 -460 -360 {lab=PD}
N -540 -440 -540 600 {lab=CLK}
N -500 -400 -500 20 {lab=FIRE}
N -460 -360 -460 40 {lab=PD}
T {FIRE sampled at the falling edge} -340 -420 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -340 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -540 -340 -340 -340 {lab=CLK}
N -260 -340 -180 -340 {lab=clk_b}
N -180 -340 -180 -300 {lab=clk_b}
N -180 -300 -90 -300 {lab=clk_b}
C {lab_wire.sym} -140 -300 0 0 {name=l40 sig_type=std_logic lab=clk_b}
T {x1: one clock pin} -340 -390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -200 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -460 -200 -340 -200 {lab=PD}
N -260 -200 -180 -200 {lab=pd_b}
N -180 -200 -180 -260 {lab=pd_b}
N -180 -260 -90 -260 {lab=pd_b}
C {lab_wire.sym} -140 -260 0 0 {name=l41 sig_type=std_logic lab=pd_b}
T {x2: one reset pin} -340 -170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -280 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -500 -280 -90 -280 {lab=FIRE}
N 90 -300 140 -300 {lab=fired}
C {lab_pin.sym} 140 -300 0 1 {name=l1 sig_type=std_logic lab=fired}
C {lab_pin.sym} 90 -280 0 1 {name=l2 sig_type=std_logic lab=fired_b}
T {x3: holds FIRE of the hold phase through the next high phase} -60 -230 0 0 0.2 0.2 {}
T {hold while CLK is low in a fired tick, and in power-down} -340 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -300 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -540 -20 -360 -20 {lab=CLK}
N -500 20 -360 20 {lab=FIRE}
N -240 0 -160 0 {lab=hold}
C {lab_wire.sym} -200 0 0 0 {name=l42 sig_type=std_logic lab=hold}
T {x4: FIRE may move only while CLK is high} -340 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -100 20 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -460 40 -160 40 {lab=PD}
N -40 20 20 20 {lab=sample_in}
C {lab_wire.sym} -10 20 0 0 {name=l43 sig_type=std_logic lab=sample_in}
T {x5: minimum size} -160 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 60 20 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 100 20 160 20 {lab=sample_b}
C {lab_wire.sym} 130 20 0 0 {name=l44 sig_type=std_logic lab=sample_b}
T {x6: minimum size, keeps SAMPLE behind CONNECT at ff} 20 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 200 20 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 240 20 400 20 {lab=SAMPLE}
T {x7: two bootstrap inputs, about 40 fF with wire} 160 70 0 0 0.2 0.2 {}
T {connect low from the rising edge until the strobe has ended} -340 170 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} -300 250 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -540 230 -360 230 {lab=CLK}
N -400 270 -360 270 {lab=strobe_in}
C {lab_pin.sym} -400 270 0 0 {name=l3 sig_type=std_logic lab=strobe_in}
N -240 250 -40 250 {lab=connect_in}
C {lab_wire.sym} -120 250 0 0 {name=l45 sig_type=std_logic lab=connect_in}
T {x8: cross-coupled with x11, so CONNECT and STROBE never overlap} -340 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 0 250 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 40 250 400 250 {lab=CONNECT}
T {x9: 15 latches, about 0.2 pF} -40 300 0 0 0.2 0.2 {}
T {strobe in the high phase after a fired hold phase} -340 360 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -420 450 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -540 450 -460 450 {lab=CLK}
N -380 450 -360 450 {lab=clk_late}
C {lab_wire.sym} -370 450 0 0 {name=l48 sig_type=std_logic lab=clk_late}
T {x14: stretches the strobe past the falling edge, ends before fired moves} -520 530 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} -280 450 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -540 410 -360 410 {lab=CLK}
N -400 490 -360 490 {lab=fired}
C {lab_pin.sym} -400 490 0 0 {name=l4 sig_type=std_logic lab=fired}
N -200 450 -160 450 {lab=fired_clock_b}
C {lab_wire.sym} -180 450 0 0 {name=l46 sig_type=std_logic lab=fired_clock_b}
T {x10: minimum size} -320 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} -100 430 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -170 250 -170 410 {lab=connect_in}
N -170 410 -160 410 {lab=connect_in}
N -40 430 20 430 {lab=strobe_in}
C {lab_wire.sym} -10 430 0 0 {name=l47 sig_type=std_logic lab=strobe_in}
T {x11: STROBE trails CONNECT by this gate,
the buffers x9 and x12 being matched} -160 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 60 430 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 100 430 400 430 {lab=STROBE}
T {x12: matches x9 and its load} 20 480 0 0 0.2 0.2 {}
T {capture} -340 550 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -300 600 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -540 600 -340 600 {lab=CLK}
N -260 600 -140 600 {lab=capture_in}
C {lab_wire.sym} -200 600 0 0 {name=l51 sig_type=std_logic lab=capture_in}
T {x15: trades hold margin, which is large, for setup at ss} -340 630 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -100 600 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -60 600 400 600 {lab=CAPTURE}
T {x13: seven flip-flops in the encoder} -140 660 0 0 0.2 0.2 {}
T {wire estimates} 600 -460 0 0 0.3 0.3 {}
C {capa.sym} 600 -360 0 0 {name=C1 m=1 value=4f footprint=1206 device="wire"}
C {lab_pin.sym} 600 -390 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 600 -330 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {capa.sym} 680 -360 0 0 {name=C2 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 680 -390 0 0 {name=l7 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 680 -330 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {capa.sym} 760 -360 0 0 {name=C3 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 760 -390 0 0 {name=l9 sig_type=std_logic lab=PD}
C {lab_pin.sym} 760 -330 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {capa.sym} 840 -360 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 840 -390 0 0 {name=l11 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 840 -330 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {capa.sym} 920 -360 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 920 -390 0 0 {name=l13 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 920 -330 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 -360 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 -390 0 0 {name=l15 sig_type=std_logic lab=fired}
C {lab_pin.sym} 1000 -330 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {capa.sym} 600 -200 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 600 -230 0 0 {name=l17 sig_type=std_logic lab=hold}
C {lab_pin.sym} 600 -170 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {capa.sym} 680 -200 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 680 -230 0 0 {name=l19 sig_type=std_logic lab=sample_in}
C {lab_pin.sym} 680 -170 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {capa.sym} 760 -200 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 760 -230 0 0 {name=l21 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 760 -170 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {capa.sym} 840 -200 0 0 {name=C10 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 840 -230 0 0 {name=l23 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 840 -170 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {capa.sym} 920 -200 0 0 {name=C11 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 920 -230 0 0 {name=l25 sig_type=std_logic lab=connect_in}
C {lab_pin.sym} 920 -170 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 -200 0 0 {name=C12 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 -230 0 0 {name=l27 sig_type=std_logic lab=CONNECT}
C {lab_pin.sym} 1000 -170 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {capa.sym} 600 -40 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 600 -70 0 0 {name=l29 sig_type=std_logic lab=fired_clock_b}
C {lab_pin.sym} 600 -10 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {capa.sym} 680 -40 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 680 -70 0 0 {name=l31 sig_type=std_logic lab=strobe_in}
C {lab_pin.sym} 680 -10 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {capa.sym} 760 -40 0 0 {name=C15 m=1 value=3f footprint=1206 device="wire"}
C {lab_pin.sym} 760 -70 0 0 {name=l33 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 760 -10 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {capa.sym} 840 -40 0 0 {name=C16 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 840 -70 0 0 {name=l35 sig_type=std_logic lab=CAPTURE}
C {lab_pin.sym} 840 -10 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {capa.sym} 920 -40 0 0 {name=C17 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 920 -70 0 0 {name=l37 sig_type=std_logic lab=fired_b}
C {lab_pin.sym} 920 -10 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 -40 0 0 {name=C19 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1080 -70 0 0 {name=l52 sig_type=std_logic lab=capture_in}
C {lab_pin.sym} 1080 -10 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 -40 0 0 {name=C18 m=1 value=1f footprint=1206 device="wire"}
C {lab_pin.sym} 1000 -70 0 0 {name=l49 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 1000 -10 0 0 {name=l50 sig_type=std_logic lab=VSS}
