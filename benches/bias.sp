bias: NBIAS from the bench current into 60 tail units, power-down release

.param supply={vdd}

vsupply VDD 0 {supply}
vground VSS 0 0
vpd PD 0 pwl(0 {supply} 20n {supply} 20.05n 0)

* bench current source with its own supply, off in power-down
vbench bench 0 {supply}
ibias bench IBIAS pwl(0 0 20n 0 20.05n 50u)
rbias bench IBIAS 1meg

xbias VDD VSS IBIAS PD NBIAS bias

* preamp tails: 58 units in one device and one tail of two units on its own drain source
vload load 0 0.2
xload load NBIAS VSS VSS sg13_lv_nmos w=10u l=0.4u ng=2 m=58 as=3.4p ad=1.7p ps=21.4u pd=10.7u
vtail tail 0 0.2
xtail tail NBIAS VSS VSS sg13_lv_nmos w=10u l=0.4u ng=2 m=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u

.control
save v(NBIAS) i(vtail)
tran 20p 200n 0 50p
let final = v(NBIAS)[length(v(NBIAS)) - 1]
let nbias_v = final
let tail_ua = -i(vtail)[length(v(NBIAS)) - 1] * 1e6
let outside = abs(v(NBIAS) - final) gt 0.01 * final
let nbias_settle_ns = (vecmax(time * outside) - 20.025n) * 1e9
print nbias_v tail_ua nbias_settle_ns
.endc
.end
