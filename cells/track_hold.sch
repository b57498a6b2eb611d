v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {two bootstrapped NMOS switches, P half above, N half below} -200 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=INN}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=HOLDP}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=HOLDN}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=SAMPLE}
C {devices/ipin.sym} -200 280 0 0 {name=p7 lab=PD}

N 0 0 1650 0 {lab=VDD}
N 0 800 1650 800 {lab=VSS}
C {devices/lab_pin.sym} 0 0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 800 0 0 {name=l2 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=M_control_off_p l=0.13u w=8u ng=2 m=1 model="sg13_lv_pmos as=2.72p ad=1.36p ps=17.36u pd=8.68u" spiceprefix=X}
T {lifts control fast at the hold edge} 0 190 0 0 0.2 0.2 {}
N 120 0 120 120 {lab=VDD}
C {devices/lab_pin.sym} 80 150 0 0 {name=l3 lab=SAMPLE}
N 120 150 150 150 {lab=VDD}
C {devices/lab_pin.sym} 150 150 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 150 0 0 {name=M_control_pd_p l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
T {static, power-down} 220 190 0 0 0.2 0.2 {}
N 280 0 280 120 {lab=VDD}
C {devices/lab_pin.sym} 240 150 0 0 {name=l5 lab=power_up}
N 280 150 310 150 {lab=VDD}
C {devices/lab_pin.sym} 310 150 0 1 {name=l6 lab=VDD}
N 120 180 120 250 {lab=control_p}
N 280 180 280 250 {lab=control_p}
N 120 250 280 250 {lab=control_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 330 0 0 {name=M_control_on_p l=0.13u w=12u ng=2 m=1 model="sg13_lv_nmos as=4.08p ad=2.04p ps=25.36u pd=12.68u" spiceprefix=X}
T {12u: SAMPLE itself turns the top switch on} 0 370 0 0 0.2 0.2 {}
N 120 250 120 300 {lab=control_p}
C {devices/lab_pin.sym} 80 330 0 0 {name=l7 lab=SAMPLE}
N 120 330 150 330 {lab=VSS}
C {devices/lab_pin.sym} 150 330 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=M_control_pu_p l=0.13u w=12u ng=2 m=1 model="sg13_lv_nmos as=4.08p ad=2.04p ps=25.36u pd=12.68u" spiceprefix=X}
T {static, as wide as M_control_on_p} 0 500 0 0 0.2 0.2 {}
N 120 360 120 430 {lab=series_p}
C {devices/lab_pin.sym} 80 460 0 0 {name=l9 lab=power_up}
N 120 460 150 460 {lab=VSS}
C {devices/lab_pin.sym} 150 460 0 1 {name=l10 lab=VSS}
N 120 490 120 560 {lab=bottom_p}
N 120 560 500 560 {lab=bottom_p}

C {sg13g2_pr/sg13_lv_pmos.sym} 480 150 0 0 {name=M_top_pre_p l=0.13u w=24u ng=2 m=1 model="sg13_lv_pmos as=8.16p ad=4.08p ps=49.36u pd=24.68u" spiceprefix=X}
T {24u: recharges the top plate within one hold phase, well on the plate} 360 100 0 0 0.2 0.2 {}
N 500 0 500 120 {lab=VDD}
C {devices/lab_pin.sym} 460 150 0 0 {name=l11 lab=gate_p}
N 500 180 500 220 {lab=top_p}
N 500 150 530 150 {lab=top_p}
N 530 150 530 220 {lab=top_p}
N 500 220 530 220 {lab=top_p}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=C_boost_p model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF, boost near 0.8 VDD at ss} 520 290 0 0 0.2 0.2 {}
N 500 220 500 270 {lab=top_p}
N 500 330 500 560 {lab=bottom_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 650 0 0 {name=M_bottom_off_p l=0.13u w=8u ng=2 m=1 model="sg13_lv_nmos as=2.72p ad=1.36p ps=17.36u pd=8.68u" spiceprefix=X}
T {anchors the bottom plate in hold} 360 690 0 0 0.2 0.2 {}
N 500 560 500 620 {lab=bottom_p}
N 500 680 500 800 {lab=VSS}
C {devices/lab_pin.sym} 460 650 0 0 {name=l12 lab=release_p}
N 500 650 530 650 {lab=VSS}
C {devices/lab_pin.sym} 530 650 0 1 {name=l13 lab=VSS}

N 530 220 800 220 {lab=top_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 300 0 0 {name=M_top_gate_p l=0.13u w=24u ng=2 m=1 model="sg13_lv_pmos as=8.16p ad=4.08p ps=49.36u pd=24.68u" spiceprefix=X}
T {24u: charges the switch gate from the top plate} 820 280 0 0 0.2 0.2 {}
N 800 220 800 270 {lab=top_p}
N 800 220 830 220 {lab=top_p}
N 830 220 830 300 {lab=top_p}
N 800 300 830 300 {lab=top_p}
C {devices/lab_pin.sym} 760 300 0 0 {name=l14 lab=control_p}
N 800 330 800 430 {lab=gate_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 460 0 0 {name=M_cascode_p l=0.13u w=16u ng=2 m=1 model="sg13_lv_nmos as=5.44p ad=2.72p ps=33.36u pd=16.68u" spiceprefix=X}
T {16u, gate at VDD, own p-well on its source: drain-source stays below 1.5 V while mid falls} 820 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 460 0 0 {name=l15 lab=VDD}
N 800 490 800 520 {lab=mid_p}
N 800 460 830 460 {lab=mid_p}
N 830 460 830 520 {lab=mid_p}
N 800 520 830 520 {lab=mid_p}
N 830 520 900 520 {lab=mid_p}
N 900 520 900 540 {lab=mid_p}
C {sg13g2_pr/isolbox.sym} 900 600 0 0 {name=D_well_p model=isolbox l=8u w=10u spiceprefix=X}
T {isolated p-well of M_cascode_p} 920 590 0 0 0.2 0.2 {}
N 900 600 930 600 {lab=VDD}
C {devices/lab_pin.sym} 930 600 0 1 {name=l16 lab=VDD}
N 900 660 900 800 {lab=VSS}
N 800 520 800 540 {lab=mid_p}
N 800 540 800 580 {lab=mid_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 610 0 0 {name=M_gate_off_p l=0.13u w=8u ng=2 m=1 model="sg13_lv_nmos as=2.72p ad=1.36p ps=17.36u pd=8.68u" spiceprefix=X}
T {pulls the gate down through the cascode} 820 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 610 0 0 {name=l17 lab=sample_n}
N 800 640 800 800 {lab=VSS}
N 800 610 830 610 {lab=VSS}
C {devices/lab_pin.sym} 830 610 0 1 {name=l18 lab=VSS}
N 700 540 800 540 {lab=mid_p}
N 700 540 700 680 {lab=mid_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 710 0 0 {name=M_gate_pd_p l=0.13u w=1u ng=1 m=1 model="sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
T {static, power-down} 580 750 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 710 0 0 {name=l19 lab=PD}
N 700 740 700 800 {lab=VSS}
N 700 710 730 710 {lab=VSS}
C {devices/lab_pin.sym} 730 710 0 1 {name=l20 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M_precharge_p l=0.13u w=8u ng=2 m=1 model="sg13_lv_nmos as=2.72p ad=1.36p ps=17.36u pd=8.68u" spiceprefix=X}
T {8u: lifts mid_p and the gate to VDD - Vth as SAMPLE rises, off in hold} 1000 300 0 0 0.2 0.2 {}
N 980 0 980 370 {lab=VDD}
C {devices/lab_pin.sym} 940 400 0 0 {name=l67 lab=SAMPLE}
N 980 400 1010 400 {lab=VSS}
C {devices/lab_pin.sym} 1010 400 0 1 {name=l68 lab=VSS}
N 980 430 980 520 {lab=mid_p}
N 900 520 980 520 {lab=mid_p}

C {sg13g2_pr/sg13_lv_pmos.sym} 1080 120 0 0 {name=M_sample_up_p l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
T {release: low while tracking or while the gate is up} 1000 -60 0 0 0.2 0.2 {}
N 1100 0 1100 90 {lab=VDD}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l21 lab=SAMPLE}
N 1100 120 1130 120 {lab=VDD}
C {devices/lab_pin.sym} 1130 120 0 1 {name=l22 lab=VDD}
N 1100 150 1100 200 {lab=stack_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 230 0 0 {name=M_sense_up_p l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
T {weak against M_sense_down_p, mid_p stops near VDD - Vth} 1140 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l23 lab=mid_p}
N 1100 230 1130 230 {lab=VDD}
C {devices/lab_pin.sym} 1130 230 0 1 {name=l24 lab=VDD}
N 1100 260 1100 330 {lab=release_p}
N 1100 330 1250 330 {lab=release_p}
N 1250 330 1250 390 {lab=release_p}
N 1100 330 1100 390 {lab=release_p}
C {devices/lab_pin.sym} 1250 330 0 1 {name=l25 lab=release_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 420 0 0 {name=M_sample_down_p l=0.13u w=1u ng=1 m=1 model="sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
T {releases at once} 1000 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l26 lab=SAMPLE}
N 1100 450 1100 800 {lab=VSS}
N 1100 420 1130 420 {lab=VSS}
C {devices/lab_pin.sym} 1130 420 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 420 0 0 {name=M_sense_down_p l=0.13u w=2u ng=1 m=1 model="sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
T {holds release low until the gate is down} 1160 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1210 420 0 0 {name=l28 lab=mid_p}
N 1250 450 1250 800 {lab=VSS}
N 1250 420 1280 420 {lab=VSS}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l29 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1430 250 0 0 {name=M_bottom_in_p l=0.13u w=12u ng=2 m=1 model="sg13_lv_nmos as=4.08p ad=2.04p ps=25.36u pd=12.68u" spiceprefix=X}
T {12u: lifts the bottom plate to the input, small kick on INP} 1470 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1450 220 0 1 {name=l30 lab=bottom_p}
C {devices/lab_pin.sym} 1410 250 0 0 {name=l31 lab=gate_p}
N 1450 250 1480 250 {lab=VSS}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l32 lab=VSS}
N 1450 280 1450 300 {lab=INP}
N 1350 300 1450 300 {lab=INP}
N 1350 300 1350 410 {lab=INP}
N 1350 410 1350 520 {lab=INP}
N 1300 410 1350 410 {lab=INP}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l33 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 450 0 0 {name=M_switch_p l=0.13u w=30u ng=6 m=1 model="sg13_lv_nmos as=6.8p ad=5.1p ps=42.72u pd=32.04u" spiceprefix=X}
T {30u: Ron below the 100 ohm source at ss} 1470 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1410 450 0 0 {name=l34 lab=gate_p}
N 1450 450 1480 450 {lab=VSS}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l35 lab=VSS}
N 1450 480 1450 520 {lab=INP}
N 1350 520 1450 520 {lab=INP}
N 1450 420 1450 390 {lab=HOLDP}
N 1450 390 1530 390 {lab=HOLDP}
N 1530 390 1560 390 {lab=HOLDP}
N 1560 390 1600 390 {lab=HOLDP}
C {devices/lab_pin.sym} 1600 390 0 1 {name=l36 lab=HOLDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1510 330 0 0 {name=M_dummy_p l=0.13u w=32u ng=4 m=1 model="sg13_lv_pmos as=8.16p ad=5.44p ps=50.04u pd=33.36u" spiceprefix=X}
T {32u: its holes, freed as sample_n rises, return the switch charge; more at high input, as the switch loses more there} 1620 300 0 0 0.2 0.2 {}
N 1530 360 1530 390 {lab=HOLDP}
N 1530 300 1560 300 {lab=HOLDP}
N 1560 300 1560 390 {lab=HOLDP}
C {devices/lab_pin.sym} 1490 330 0 0 {name=l77 lab=sample_n}
N 1530 330 1545 330 {lab=VDD}
C {devices/lab_pin.sym} 1545 330 0 1 {name=l78 lab=VDD}

C {devices/capa.sym} 1000 700 0 0 {name=c_gate_p m=1 value=6f device="wire"}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l37 lab=gate_p}
N 1000 730 1000 800 {lab=VSS}
C {devices/capa.sym} 1040 700 0 0 {name=c_top_p m=1 value=4f device="wire"}
C {devices/lab_pin.sym} 1040 670 0 1 {name=l38 lab=top_p}
N 1040 730 1040 800 {lab=VSS}
C {devices/capa.sym} 1150 700 0 0 {name=c_bottom_p m=1 value=6f device="wire"}
C {devices/lab_pin.sym} 1150 670 0 1 {name=l39 lab=bottom_p}
N 1150 730 1150 800 {lab=VSS}
C {devices/capa.sym} 1190 700 0 0 {name=c_control_p m=1 value=4f device="wire"}
C {devices/lab_pin.sym} 1190 670 0 1 {name=l40 lab=control_p}
N 1190 730 1190 800 {lab=VSS}
C {devices/capa.sym} 1300 700 0 0 {name=c_mid_p m=1 value=2f device="wire"}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l41 lab=mid_p}
N 1300 730 1300 800 {lab=VSS}
C {devices/capa.sym} 1340 700 0 0 {name=c_release_p m=1 value=2f device="wire"}
C {devices/lab_pin.sym} 1340 670 0 1 {name=l42 lab=release_p}
N 1340 730 1340 800 {lab=VSS}
C {devices/capa.sym} 1450 700 0 0 {name=c_series_p m=1 value=1f device="wire"}
C {devices/lab_pin.sym} 1450 670 0 1 {name=l43 lab=series_p}
N 1450 730 1450 800 {lab=VSS}
C {devices/capa.sym} 1490 700 0 0 {name=c_stack_p m=1 value=1f device="wire"}
C {devices/lab_pin.sym} 1490 670 0 1 {name=l44 lab=stack_p}
N 1490 730 1490 800 {lab=VSS}
C {devices/capa.sym} 1600 700 0 0 {name=c_HOLDP m=1 value=20f device="wire"}
T {bus to fifteen preamps} 1560 620 0 0 0.2 0.2 {}
N 1600 390 1600 670 {lab=HOLDP}
N 1600 730 1600 800 {lab=VSS}
C {devices/capa.sym} 1640 700 0 0 {name=c_INP m=1 value=10f device="wire"}
C {devices/lab_pin.sym} 1640 670 0 1 {name=l45 lab=INP}
N 1640 730 1640 800 {lab=VSS}

C {sg13g2_stdcells/sg13g2_inv_16.sym} 200 900 0 0 {name=x_sample_n VDD=VDD VSS=VSS prefix=sg13g2_}
T {inv_16: a fast rise keeps the hold edge short, so injection is even} 120 930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 900 0 0 {name=l46 lab=SAMPLE}
N 240 900 300 900 {lab=sample_n}
C {devices/lab_pin.sym} 300 900 0 1 {name=l47 lab=sample_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 900 0 0 {name=x_power_up VDD=VDD VSS=VSS prefix=sg13g2_}
T {static} 480 930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 900 0 0 {name=l48 lab=PD}
N 540 900 600 900 {lab=power_up}
C {devices/lab_pin.sym} 600 900 0 1 {name=l49 lab=power_up}
C {devices/capa.sym} 800 900 0 0 {name=c_sample_n m=1 value=8f device="wire"}
C {devices/lab_pin.sym} 800 870 0 1 {name=l50 lab=sample_n}
C {devices/lab_pin.sym} 800 930 0 1 {name=l51 lab=VSS}
C {devices/capa.sym} 900 900 0 0 {name=c_power_up m=1 value=4f device="wire"}
C {devices/lab_pin.sym} 900 870 0 1 {name=l52 lab=power_up}
C {devices/lab_pin.sym} 900 930 0 1 {name=l53 lab=VSS}

N 0 1000 1650 1000 {lab=VDD}
N 0 1800 1650 1800 {lab=VSS}
C {devices/lab_pin.sym} 0 1000 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 0 1800 0 0 {name=l102 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 1150 0 0 {name=M_control_off_n l=0.13u w=8u ng=2 m=1 model="sg13_lv_pmos as=2.72p ad=1.36p ps=17.36u pd=8.68u" spiceprefix=X}
T {as in the P half} 0 1190 0 0 0.2 0.2 {}
N 120 1000 120 1120 {lab=VDD}
C {devices/lab_pin.sym} 80 1150 0 0 {name=l103 lab=SAMPLE}
N 120 1150 150 1150 {lab=VDD}
C {devices/lab_pin.sym} 150 1150 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1150 0 0 {name=M_control_pd_n l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
N 280 1000 280 1120 {lab=VDD}
C {devices/lab_pin.sym} 240 1150 0 0 {name=l105 lab=power_up}
N 280 1150 310 1150 {lab=VDD}
C {devices/lab_pin.sym} 310 1150 0 1 {name=l106 lab=VDD}
N 120 1180 120 1250 {lab=control_n}
N 280 1180 280 1250 {lab=control_n}
N 120 1250 280 1250 {lab=control_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1330 0 0 {name=M_control_on_n l=0.13u w=12u ng=2 m=1 model="sg13_lv_nmos as=4.08p ad=2.04p ps=25.36u pd=12.68u" spiceprefix=X}
N 120 1250 120 1300 {lab=control_n}
C {devices/lab_pin.sym} 80 1330 0 0 {name=l107 lab=SAMPLE}
N 120 1330 150 1330 {lab=VSS}
C {devices/lab_pin.sym} 150 1330 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1460 0 0 {name=M_control_pu_n l=0.13u w=12u ng=2 m=1 model="sg13_lv_nmos as=4.08p ad=2.04p ps=25.36u pd=12.68u" spiceprefix=X}
N 120 1360 120 1430 {lab=series_n}
C {devices/lab_pin.sym} 80 1460 0 0 {name=l109 lab=power_up}
N 120 1460 150 1460 {lab=VSS}
C {devices/lab_pin.sym} 150 1460 0 1 {name=l110 lab=VSS}
N 120 1490 120 1560 {lab=bottom_n}
N 120 1560 500 1560 {lab=bottom_n}

C {sg13g2_pr/sg13_lv_pmos.sym} 480 1150 0 0 {name=M_top_pre_n l=0.13u w=24u ng=2 m=1 model="sg13_lv_pmos as=8.16p ad=4.08p ps=49.36u pd=24.68u" spiceprefix=X}
N 500 1000 500 1120 {lab=VDD}
C {devices/lab_pin.sym} 460 1150 0 0 {name=l111 lab=gate_n}
N 500 1180 500 1220 {lab=top_n}
N 500 1150 530 1150 {lab=top_n}
N 530 1150 530 1220 {lab=top_n}
N 500 1220 530 1220 {lab=top_n}
C {sg13g2_pr/cap_cmim.sym} 500 1300 0 0 {name=C_boost_n model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 500 1220 500 1270 {lab=top_n}
N 500 1330 500 1560 {lab=bottom_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1650 0 0 {name=M_bottom_off_n l=0.13u w=8u ng=2 m=1 model="sg13_lv_nmos as=2.72p ad=1.36p ps=17.36u pd=8.68u" spiceprefix=X}
N 500 1560 500 1620 {lab=bottom_n}
N 500 1680 500 1800 {lab=VSS}
C {devices/lab_pin.sym} 460 1650 0 0 {name=l112 lab=release_n}
N 500 1650 530 1650 {lab=VSS}
C {devices/lab_pin.sym} 530 1650 0 1 {name=l113 lab=VSS}

N 530 1220 800 1220 {lab=top_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1300 0 0 {name=M_top_gate_n l=0.13u w=24u ng=2 m=1 model="sg13_lv_pmos as=8.16p ad=4.08p ps=49.36u pd=24.68u" spiceprefix=X}
N 800 1220 800 1270 {lab=top_n}
N 800 1220 830 1220 {lab=top_n}
N 830 1220 830 1300 {lab=top_n}
N 800 1300 830 1300 {lab=top_n}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l114 lab=control_n}
N 800 1330 800 1430 {lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1460 0 0 {name=M_cascode_n l=0.13u w=16u ng=2 m=1 model="sg13_lv_nmos as=5.44p ad=2.72p ps=33.36u pd=16.68u" spiceprefix=X}
C {devices/lab_pin.sym} 760 1460 0 0 {name=l115 lab=VDD}
N 800 1490 800 1520 {lab=mid_n}
N 800 1460 830 1460 {lab=mid_n}
N 830 1460 830 1520 {lab=mid_n}
N 800 1520 830 1520 {lab=mid_n}
N 830 1520 900 1520 {lab=mid_n}
N 900 1520 900 1540 {lab=mid_n}
C {sg13g2_pr/isolbox.sym} 900 1600 0 0 {name=D_well_n model=isolbox l=8u w=10u spiceprefix=X}
N 900 1600 930 1600 {lab=VDD}
C {devices/lab_pin.sym} 930 1600 0 1 {name=l116 lab=VDD}
N 900 1660 900 1800 {lab=VSS}
N 800 1520 800 1540 {lab=mid_n}
N 800 1540 800 1580 {lab=mid_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1610 0 0 {name=M_gate_off_n l=0.13u w=8u ng=2 m=1 model="sg13_lv_nmos as=2.72p ad=1.36p ps=17.36u pd=8.68u" spiceprefix=X}
C {devices/lab_pin.sym} 760 1610 0 0 {name=l117 lab=sample_n}
N 800 1640 800 1800 {lab=VSS}
N 800 1610 830 1610 {lab=VSS}
C {devices/lab_pin.sym} 830 1610 0 1 {name=l118 lab=VSS}
N 700 1540 800 1540 {lab=mid_n}
N 700 1540 700 1680 {lab=mid_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1710 0 0 {name=M_gate_pd_n l=0.13u w=1u ng=1 m=1 model="sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
C {devices/lab_pin.sym} 660 1710 0 0 {name=l119 lab=PD}
N 700 1740 700 1800 {lab=VSS}
N 700 1710 730 1710 {lab=VSS}
C {devices/lab_pin.sym} 730 1710 0 1 {name=l120 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=M_precharge_n l=0.13u w=8u ng=2 m=1 model="sg13_lv_nmos as=2.72p ad=1.36p ps=17.36u pd=8.68u" spiceprefix=X}
N 980 1000 980 1370 {lab=VDD}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l167 lab=SAMPLE}
N 980 1400 1010 1400 {lab=VSS}
C {devices/lab_pin.sym} 1010 1400 0 1 {name=l168 lab=VSS}
N 980 1430 980 1520 {lab=mid_n}
N 900 1520 980 1520 {lab=mid_n}

C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1120 0 0 {name=M_sample_up_n l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
N 1100 1000 1100 1090 {lab=VDD}
C {devices/lab_pin.sym} 1060 1120 0 0 {name=l121 lab=SAMPLE}
N 1100 1120 1130 1120 {lab=VDD}
C {devices/lab_pin.sym} 1130 1120 0 1 {name=l122 lab=VDD}
N 1100 1150 1100 1200 {lab=stack_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1230 0 0 {name=M_sense_up_n l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l123 lab=mid_n}
N 1100 1230 1130 1230 {lab=VDD}
C {devices/lab_pin.sym} 1130 1230 0 1 {name=l124 lab=VDD}
N 1100 1260 1100 1330 {lab=release_n}
N 1100 1330 1250 1330 {lab=release_n}
N 1250 1330 1250 1390 {lab=release_n}
N 1100 1330 1100 1390 {lab=release_n}
C {devices/lab_pin.sym} 1250 1330 0 1 {name=l125 lab=release_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1420 0 0 {name=M_sample_down_n l=0.13u w=1u ng=1 m=1 model="sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1060 1420 0 0 {name=l126 lab=SAMPLE}
N 1100 1450 1100 1800 {lab=VSS}
N 1100 1420 1130 1420 {lab=VSS}
C {devices/lab_pin.sym} 1130 1420 0 1 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 1420 0 0 {name=M_sense_down_n l=0.13u w=2u ng=1 m=1 model="sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1210 1420 0 0 {name=l128 lab=mid_n}
N 1250 1450 1250 1800 {lab=VSS}
N 1250 1420 1280 1420 {lab=VSS}
C {devices/lab_pin.sym} 1280 1420 0 1 {name=l129 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1430 1250 0 0 {name=M_bottom_in_n l=0.13u w=12u ng=2 m=1 model="sg13_lv_nmos as=4.08p ad=2.04p ps=25.36u pd=12.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1450 1220 0 1 {name=l130 lab=bottom_n}
C {devices/lab_pin.sym} 1410 1250 0 0 {name=l131 lab=gate_n}
N 1450 1250 1480 1250 {lab=VSS}
C {devices/lab_pin.sym} 1480 1250 0 1 {name=l132 lab=VSS}
N 1450 1280 1450 1300 {lab=INN}
N 1350 1300 1450 1300 {lab=INN}
N 1350 1300 1350 1410 {lab=INN}
N 1350 1410 1350 1520 {lab=INN}
N 1300 1410 1350 1410 {lab=INN}
C {devices/lab_pin.sym} 1300 1410 0 0 {name=l133 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 1450 0 0 {name=M_switch_n l=0.13u w=30u ng=6 m=1 model="sg13_lv_nmos as=6.8p ad=5.1p ps=42.72u pd=32.04u" spiceprefix=X}
C {devices/lab_pin.sym} 1410 1450 0 0 {name=l134 lab=gate_n}
N 1450 1450 1480 1450 {lab=VSS}
C {devices/lab_pin.sym} 1480 1450 0 1 {name=l135 lab=VSS}
N 1450 1480 1450 1520 {lab=INN}
N 1350 1520 1450 1520 {lab=INN}
N 1450 1420 1450 1390 {lab=HOLDN}
N 1450 1390 1530 1390 {lab=HOLDN}
N 1530 1390 1560 1390 {lab=HOLDN}
N 1560 1390 1600 1390 {lab=HOLDN}
C {devices/lab_pin.sym} 1600 1390 0 1 {name=l136 lab=HOLDN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1510 1330 0 0 {name=M_dummy_n l=0.13u w=32u ng=4 m=1 model="sg13_lv_pmos as=8.16p ad=5.44p ps=50.04u pd=33.36u" spiceprefix=X}
N 1530 1360 1530 1390 {lab=HOLDN}
N 1530 1300 1560 1300 {lab=HOLDN}
N 1560 1300 1560 1390 {lab=HOLDN}
C {devices/lab_pin.sym} 1490 1330 0 0 {name=l177 lab=sample_n}
N 1530 1330 1545 1330 {lab=VDD}
C {devices/lab_pin.sym} 1545 1330 0 1 {name=l178 lab=VDD}

C {devices/capa.sym} 1000 1700 0 0 {name=c_gate_n m=1 value=6f device="wire"}
C {devices/lab_pin.sym} 1000 1670 0 1 {name=l137 lab=gate_n}
N 1000 1730 1000 1800 {lab=VSS}
C {devices/capa.sym} 1040 1700 0 0 {name=c_top_n m=1 value=4f device="wire"}
C {devices/lab_pin.sym} 1040 1670 0 1 {name=l138 lab=top_n}
N 1040 1730 1040 1800 {lab=VSS}
C {devices/capa.sym} 1150 1700 0 0 {name=c_bottom_n m=1 value=6f device="wire"}
C {devices/lab_pin.sym} 1150 1670 0 1 {name=l139 lab=bottom_n}
N 1150 1730 1150 1800 {lab=VSS}
C {devices/capa.sym} 1190 1700 0 0 {name=c_control_n m=1 value=4f device="wire"}
C {devices/lab_pin.sym} 1190 1670 0 1 {name=l140 lab=control_n}
N 1190 1730 1190 1800 {lab=VSS}
C {devices/capa.sym} 1300 1700 0 0 {name=c_mid_n m=1 value=2f device="wire"}
C {devices/lab_pin.sym} 1300 1670 0 1 {name=l141 lab=mid_n}
N 1300 1730 1300 1800 {lab=VSS}
C {devices/capa.sym} 1340 1700 0 0 {name=c_release_n m=1 value=2f device="wire"}
C {devices/lab_pin.sym} 1340 1670 0 1 {name=l142 lab=release_n}
N 1340 1730 1340 1800 {lab=VSS}
C {devices/capa.sym} 1450 1700 0 0 {name=c_series_n m=1 value=1f device="wire"}
C {devices/lab_pin.sym} 1450 1670 0 1 {name=l143 lab=series_n}
N 1450 1730 1450 1800 {lab=VSS}
C {devices/capa.sym} 1490 1700 0 0 {name=c_stack_n m=1 value=1f device="wire"}
C {devices/lab_pin.sym} 1490 1670 0 1 {name=l144 lab=stack_n}
N 1490 1730 1490 1800 {lab=VSS}
C {devices/capa.sym} 1600 1700 0 0 {name=c_HOLDN m=1 value=20f device="wire"}
N 1600 1390 1600 1670 {lab=HOLDN}
N 1600 1730 1600 1800 {lab=VSS}
C {devices/capa.sym} 1640 1700 0 0 {name=c_INN m=1 value=10f device="wire"}
C {devices/lab_pin.sym} 1640 1670 0 1 {name=l145 lab=INN}
N 1640 1730 1640 1800 {lab=VSS}

C {devices/lab_pin.sym} 280 250 0 1 {name=l60 lab=control_p}
C {devices/lab_pin.sym} 120 430 0 1 {name=l61 lab=series_p}
C {devices/lab_pin.sym} 500 560 0 1 {name=l62 lab=bottom_p}
C {devices/lab_pin.sym} 500 220 0 0 {name=l63 lab=top_p}
C {devices/lab_pin.sym} 800 430 0 1 {name=l64 lab=gate_p}
C {devices/lab_pin.sym} 900 520 0 1 {name=l65 lab=mid_p}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l66 lab=stack_p}
C {devices/lab_pin.sym} 280 1250 0 1 {name=l160 lab=control_n}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l161 lab=series_n}
C {devices/lab_pin.sym} 500 1560 0 1 {name=l162 lab=bottom_n}
C {devices/lab_pin.sym} 500 1220 0 0 {name=l163 lab=top_n}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l164 lab=gate_n}
C {devices/lab_pin.sym} 900 1520 0 1 {name=l165 lab=mid_n}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l166 lab=stack_n}
