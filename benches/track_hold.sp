track_hold: full-scale step settling in 0.9 ns of tracking and device stress

.param supply={vdd}

vsupply VDD 0 {supply}
vground VSS 0 0

* bench drivers with their own supply and 50 ps edges
vpd pd_source 0 pwl(0 {supply} 3n {supply} 3.05n 0)
rpd pd_source PD 100
vsample sample_source 0 pulse(0 {supply} 3.975n 50p 50p 0.95n 2.0n)
rsample sample_source SAMPLE 100

* each input value stays for two periods and steps 0.1 ns after SAMPLE rises, leaving 0.9 ns of tracking
vinp inp_source 0 pwl(0.000n 0.65000 8.075n 0.65000 8.125n 0.85000 12.075n 0.85000 12.125n 0.75625 16.075n 0.75625 16.125n 0.65000 20.075n 0.65000 20.125n 0.83125 24.075n 0.83125 24.125n 0.85000 28.075n 0.85000 28.125n 0.65000 32.075n 0.65000 32.125n 0.69375 36.075n 0.69375 36.125n 0.85000 40.075n 0.85000 40.125n 0.73125 45.000n 0.73125)
rinp inp_source INP 100
vinn inn_source 0 pwl(0.000n 0.85000 8.075n 0.85000 8.125n 0.65000 12.075n 0.65000 12.125n 0.74375 16.075n 0.74375 16.125n 0.85000 20.075n 0.85000 20.125n 0.66875 24.075n 0.66875 24.125n 0.65000 28.075n 0.65000 28.125n 0.85000 32.075n 0.85000 32.125n 0.80625 36.075n 0.80625 36.125n 0.65000 40.075n 0.65000 40.125n 0.76875 45.000n 0.76875)
rinn inn_source INN 100

xth VDD VSS INP INN HOLDP HOLDN SAMPLE PD track_hold

* fifteen comparator input gates per side, as the preamp input pairs
vdrain load_drain 0 0.9
vsource load_source 0 0.3
xloadp load_drain HOLDP load_source VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=15 as=3.4p ad=1.7p ps=21.36u pd=0.68u
xloadn load_drain HOLDN load_source VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=15 as=3.4p ad=1.7p ps=21.36u pd=0.68u

.control
save v(INP) v(INN) v(HOLDP) v(HOLDN) v(VDD) v(VSS) v(xth.hold) v(xth.track) v(xth.hold_late) v(xth.gate_p) v(xth.top_p) v(xth.bottom_p) v(xth.control_p) v(xth.mid_p) v(xth.gate_n) v(xth.top_n) v(xth.bottom_n) v(xth.control_n) v(xth.mid_n)
tran 5p 44.0n 0 10p

* th_max_v is the largest voltage between two terminals of any track-and-hold MOS over the whole run.
* Gate to bulk counts only while the channel is off, that is while both Vgs and Vgd are below 0.3 V
* (NMOS) or above -0.3 V (PMOS), because a conducting channel shields the oxide from the bulk.
* The boost capacitors are included. The logic cells see only VDD and VSS.
define larger(lv, rv) (lv + rv + abs(lv - rv)) / 2
define nstress(dv, gv, sv, bv) vecmax(larger(larger(larger(abs(dv - sv), abs(gv - sv)), larger(abs(gv - dv), abs(sv - bv))), larger(abs(dv - bv), abs(gv - bv) * ((gv - sv) lt 0.3) * ((gv - dv) lt 0.3))))
define pstress(dv, gv, sv, bv) vecmax(larger(larger(larger(abs(dv - sv), abs(gv - sv)), larger(abs(gv - dv), abs(sv - bv))), larger(abs(dv - bv), abs(gv - bv) * ((sv - gv) lt 0.3) * ((dv - gv) lt 0.3))))
let th_max_v = 0
let th_max_v = larger(th_max_v, nstress(v(HOLDP), v(xth.gate_p), v(INP), v(VSS)))
let th_max_v = larger(th_max_v, nstress(v(xth.bottom_p), v(xth.gate_p), v(INP), v(VSS)))
let th_max_v = larger(th_max_v, nstress(v(xth.bottom_p), v(xth.hold_late), v(VSS), v(VSS)))
let th_max_v = larger(th_max_v, pstress(v(xth.top_p), v(xth.gate_p), v(VDD), v(xth.top_p)))
let th_max_v = larger(th_max_v, pstress(v(xth.gate_p), v(xth.control_p), v(xth.top_p), v(xth.top_p)))
let th_max_v = larger(th_max_v, nstress(v(xth.control_p), v(xth.track), v(xth.bottom_p), v(VSS)))
let th_max_v = larger(th_max_v, pstress(v(xth.control_p), v(xth.track), v(VDD), v(VDD)))
let th_max_v = larger(th_max_v, nstress(v(xth.gate_p), v(VDD), v(xth.mid_p), v(xth.mid_p)))
let th_max_v = larger(th_max_v, nstress(v(xth.mid_p), v(xth.hold), v(VSS), v(VSS)))
let th_max_v = larger(th_max_v, vecmax(abs(v(xth.top_p) - v(xth.bottom_p))))
let th_max_v = larger(th_max_v, nstress(v(HOLDN), v(xth.gate_n), v(INN), v(VSS)))
let th_max_v = larger(th_max_v, nstress(v(xth.bottom_n), v(xth.gate_n), v(INN), v(VSS)))
let th_max_v = larger(th_max_v, nstress(v(xth.bottom_n), v(xth.hold_late), v(VSS), v(VSS)))
let th_max_v = larger(th_max_v, pstress(v(xth.top_n), v(xth.gate_n), v(VDD), v(xth.top_n)))
let th_max_v = larger(th_max_v, pstress(v(xth.gate_n), v(xth.control_n), v(xth.top_n), v(xth.top_n)))
let th_max_v = larger(th_max_v, nstress(v(xth.control_n), v(xth.track), v(xth.bottom_n), v(VSS)))
let th_max_v = larger(th_max_v, pstress(v(xth.control_n), v(xth.track), v(VDD), v(VDD)))
let th_max_v = larger(th_max_v, nstress(v(xth.gate_n), v(VDD), v(xth.mid_n), v(xth.mid_n)))
let th_max_v = larger(th_max_v, nstress(v(xth.mid_n), v(xth.hold), v(VSS), v(VSS)))
let th_max_v = larger(th_max_v, vecmax(abs(v(xth.top_n) - v(xth.bottom_n))))
print th_max_v

* held differential 0.3 ns into each hold phase, on a 5 ps grid
linearize v(HOLDP) v(HOLDN)
let held = v(HOLDP) - v(HOLDN)
let settle_err_mv = 0
let pedestal_mv = 0
let err = abs(held[1060] - held[1460]) * 1e3
let settle_err_mv = larger(settle_err_mv, err)
let pedestal_mv = larger(pedestal_mv, abs(held[1460] - (-0.2)) * 1e3)
let err = abs(held[1860] - held[2260]) * 1e3
let settle_err_mv = larger(settle_err_mv, err)
let pedestal_mv = larger(pedestal_mv, abs(held[2260] - (0.2)) * 1e3)
let err = abs(held[2660] - held[3060]) * 1e3
let settle_err_mv = larger(settle_err_mv, err)
let pedestal_mv = larger(pedestal_mv, abs(held[3060] - (0.0125)) * 1e3)
let err = abs(held[3460] - held[3860]) * 1e3
let settle_err_mv = larger(settle_err_mv, err)
let pedestal_mv = larger(pedestal_mv, abs(held[3860] - (-0.2)) * 1e3)
let err = abs(held[4260] - held[4660]) * 1e3
let settle_err_mv = larger(settle_err_mv, err)
let pedestal_mv = larger(pedestal_mv, abs(held[4660] - (0.1625)) * 1e3)
let err = abs(held[5060] - held[5460]) * 1e3
let settle_err_mv = larger(settle_err_mv, err)
let pedestal_mv = larger(pedestal_mv, abs(held[5460] - (0.2)) * 1e3)
let err = abs(held[5860] - held[6260]) * 1e3
let settle_err_mv = larger(settle_err_mv, err)
let pedestal_mv = larger(pedestal_mv, abs(held[6260] - (-0.2)) * 1e3)
let err = abs(held[6660] - held[7060]) * 1e3
let settle_err_mv = larger(settle_err_mv, err)
let pedestal_mv = larger(pedestal_mv, abs(held[7060] - (-0.1125)) * 1e3)
let err = abs(held[7460] - held[7860]) * 1e3
let settle_err_mv = larger(settle_err_mv, err)
let pedestal_mv = larger(pedestal_mv, abs(held[7860] - (0.2)) * 1e3)
let err = abs(held[8260] - held[8660]) * 1e3
let settle_err_mv = larger(settle_err_mv, err)
let pedestal_mv = larger(pedestal_mv, abs(held[8660] - (-0.0375)) * 1e3)
print settle_err_mv pedestal_mv
.endc
.end
