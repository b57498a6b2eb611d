v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=INN}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=HOLDP}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=HOLDN}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=SAMPLE}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=PD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 200 0 0 {name=l9 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 40 200 0 1 {name=l10 sig_type=std_logic lab=power_up}
T {static, off the sampling path} -40 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 400 200 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 340 180 0 0 {name=l13 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 340 220 0 0 {name=l14 sig_type=std_logic lab=power_up}
C {devices/lab_pin.sym} 460 200 0 1 {name=l15 sig_type=std_logic lab=request_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 200 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 760 200 0 0 {name=l17 sig_type=std_logic lab=request_n}
C {devices/lab_pin.sym} 840 200 0 1 {name=l18 sig_type=std_logic lab=request}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1200 200 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l20 sig_type=std_logic lab=request_n}
C {devices/lab_pin.sym} 1140 220 0 0 {name=l21 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l22 sig_type=std_logic lab=track}
T {track only after hold ends} 1160 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1600 200 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l25 sig_type=std_logic lab=request}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l26 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1660 200 0 1 {name=l27 sig_type=std_logic lab=hold}
T {hold only after track ends} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 200 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1960 200 0 0 {name=l30 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l31 sig_type=std_logic lab=track_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 500 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 500 0 0 {name=l33 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 40 500 0 1 {name=l34 sig_type=std_logic lab=hold_late}
T {bottom plates after the gates, both edges} -40 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 500 0 0 {name=c_power_up m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 470 0 1 {name=l37 sig_type=std_logic lab=power_up}
C {devices/lab_pin.sym} 400 530 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 500 0 0 {name=c_request_n m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 470 0 1 {name=l40 sig_type=std_logic lab=request_n}
C {devices/lab_pin.sym} 800 530 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 500 0 0 {name=c_request m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l43 sig_type=std_logic lab=request}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 500 0 0 {name=c_hold m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l46 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 500 0 0 {name=c_track m=1 value=6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 470 0 1 {name=l49 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 2000 530 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 800 0 0 {name=c_track_n m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 770 0 1 {name=l52 sig_type=std_logic lab=track_n}
C {devices/lab_pin.sym} 0 830 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 800 0 0 {name=c_hold_late m=1 value=6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 770 0 1 {name=l55 sig_type=std_logic lab=hold_late}
C {devices/lab_pin.sym} 400 830 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M_switch_p l=0.13u w=10u ng=4 m=1 model="sg13_lv_nmos as=2.55p ad=1.7p ps=17u pd=11.4u" spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l58 sig_type=std_logic lab=HOLDP}
C {devices/lab_pin.sym} 780 800 0 0 {name=l59 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 820 830 0 1 {name=l60 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 820 800 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {settles a full-scale step to 1 mV at tt} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M_bottom_in_p l=0.13u w=2u ng=1 m=1 model="sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l64 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l65 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l66 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {lifts the bottom plate to the input} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M_bottom_pre_p l=0.13u w=4u ng=2 m=1 model="sg13_lv_nmos as=1.36p ad=0.68p ps=9.36u pd=4.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l70 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l71 sig_type=std_logic lab=hold_late}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {precharge, 0.5 pF in a hold phase} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=M_top_pre_p l=0.13u w=4u ng=2 m=1 model="sg13_lv_pmos as=1.36p ad=0.68p ps=9.36u pd=4.68u" spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l76 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l77 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l79 sig_type=std_logic lab=top_p}
T {precharge, well on the boosted plate} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M_top_gate_p l=0.13u w=4u ng=2 m=1 model="sg13_lv_pmos as=1.36p ad=0.68p ps=9.36u pd=4.68u" spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l82 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l83 sig_type=std_logic lab=control_p}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l84 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l85 sig_type=std_logic lab=top_p}
T {charges the switch gate from the boost plate} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M_control_track_p l=0.13u w=1u ng=1 m=1 model="sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l88 sig_type=std_logic lab=control_p}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l89 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l90 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {starts the gate charge} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=M_control_hold_p l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l94 sig_type=std_logic lab=control_p}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l95 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {turns the top switch off in hold} 860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M_cascode_p l=0.13u w=6u ng=2 m=1 model="sg13_lv_nmos as=2.04p ad=1.02p ps=13.4u pd=6.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l100 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l102 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l103 sig_type=std_logic lab=mid_p}
T {isolated p-well tied to its source keeps Vdb below 1.5 V} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=M_gate_off_p l=0.13u w=6u ng=2 m=1 model="sg13_lv_nmos as=2.04p ad=1.02p ps=13.4u pd=6.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l106 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l107 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {must overpower the top switch at the hold edge} 1660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1100 0 0 {name=C_boost_p model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1070 0 1 {name=l112 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 2000 1130 0 1 {name=l113 sig_type=std_logic lab=bottom_p}
T {0.49 pF, ten times the gate load} 2060 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1400 0 0 {name=c_INP m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 1370 0 1 {name=l120 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 400 1430 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {no hold cmim: the fifteen comparator gates already exceed 0.45 pF} 760 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1400 0 0 {name=c_HOLDP m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l123 sig_type=std_logic lab=HOLDP}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 1400 0 0 {name=c_gate_p m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l126 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 1400 0 0 {name=c_top_p m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 1370 0 1 {name=l129 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1600 1430 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 1400 0 0 {name=c_bottom_p m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 1370 0 1 {name=l132 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 2000 1430 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1700 0 0 {name=c_control_p m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l135 sig_type=std_logic lab=control_p}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 1700 0 0 {name=c_mid_p m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 1670 0 1 {name=l138 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 400 1730 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=M_switch_n l=0.13u w=10u ng=4 m=1 model="sg13_lv_nmos as=2.55p ad=1.7p ps=17u pd=11.4u" spiceprefix=X}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l141 sig_type=std_logic lab=HOLDN}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l142 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 820 1730 0 1 {name=l143 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 820 1700 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {settles a full-scale step to 1 mV at tt} 860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=M_bottom_in_n l=0.13u w=2u ng=1 m=1 model="sg13_lv_nmos as=0.68p ad=0.68p ps=4.68u pd=4.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1220 1670 0 1 {name=l147 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l148 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l149 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1220 1700 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {lifts the bottom plate to the input} 1260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1700 0 0 {name=M_bottom_pre_n l=0.13u w=4u ng=2 m=1 model="sg13_lv_nmos as=1.36p ad=0.68p ps=9.36u pd=4.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 1 {name=l153 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l154 sig_type=std_logic lab=hold_late}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1700 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {precharge, 0.5 pF in a hold phase} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1700 0 0 {name=M_top_pre_n l=0.13u w=4u ng=2 m=1 model="sg13_lv_pmos as=1.36p ad=0.68p ps=9.36u pd=4.68u" spiceprefix=X}
C {devices/lab_pin.sym} 2020 1730 0 1 {name=l159 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l160 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2020 1670 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1700 0 1 {name=l162 sig_type=std_logic lab=top_n}
T {precharge, well on the boosted plate} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M_top_gate_n l=0.13u w=4u ng=2 m=1 model="sg13_lv_pmos as=1.36p ad=0.68p ps=9.36u pd=4.68u" spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l165 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l166 sig_type=std_logic lab=control_n}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l167 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l168 sig_type=std_logic lab=top_n}
T {charges the switch gate from the boost plate} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=M_control_track_n l=0.13u w=1u ng=1 m=1 model="sg13_lv_nmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l171 sig_type=std_logic lab=control_n}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l172 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l173 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {starts the gate charge} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=M_control_hold_n l=0.13u w=1u ng=1 m=1 model="sg13_lv_pmos as=0.34p ad=0.34p ps=2.68u pd=2.68u" spiceprefix=X}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l177 sig_type=std_logic lab=control_n}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l178 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {turns the top switch off in hold} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M_cascode_n l=0.13u w=6u ng=2 m=1 model="sg13_lv_nmos as=2.04p ad=1.02p ps=13.4u pd=6.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l183 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l185 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l186 sig_type=std_logic lab=mid_n}
T {isolated p-well tied to its source keeps Vdb below 1.5 V} 1260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=M_gate_off_n l=0.13u w=6u ng=2 m=1 model="sg13_lv_nmos as=2.04p ad=1.02p ps=13.4u pd=6.68u" spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l189 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l190 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {must overpower the top switch at the hold edge} 1660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2000 0 0 {name=C_boost_n model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1970 0 1 {name=l195 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 2000 2030 0 1 {name=l196 sig_type=std_logic lab=bottom_n}
T {0.49 pF, ten times the gate load} 2060 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2300 0 0 {name=c_INN m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 2270 0 1 {name=l203 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 400 2330 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 2300 0 0 {name=c_HOLDN m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 2270 0 1 {name=l206 sig_type=std_logic lab=HOLDN}
C {devices/lab_pin.sym} 800 2330 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 2300 0 0 {name=c_gate_n m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 2270 0 1 {name=l209 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1200 2330 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 2300 0 0 {name=c_top_n m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 2270 0 1 {name=l212 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1600 2330 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 2300 0 0 {name=c_bottom_n m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 2270 0 1 {name=l215 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 2000 2330 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 2600 0 0 {name=c_control_n m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l218 sig_type=std_logic lab=control_n}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 2600 0 0 {name=c_mid_n m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 2570 0 1 {name=l221 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 400 2630 0 1 {name=l222 sig_type=std_logic lab=VSS}
