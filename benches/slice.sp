comparator 15 slice: decisions near threshold after full-scale steps, latch delay and power
.param vdd=1.2
.param period=2n
.param above=0.177 below=0.173 full=0.2

* supplies, the drivers have their own
vdd vdd 0 {vdd}
vss vss 0 0
vdrive drive 0 {vdd}

* bias diode fed 50 uA
ibias drive nbias 50u
xbias nbias nbias vss vss sg13_lv_nmos w=10u l=0.4u ng=2 m=1
cbias nbias vss 0.5p

* taps 15 and 1 through the ladder impedance
vtap15 tap15 0 0.8375
vtap1 tap1 0 0.6625
rtap15 tap15 refp 1.5k
rtap1 tap1 refn 1.5k

* held input through the hold switch and source, steps at the start of tracking
vinp heldp 0 pwl(0 {0.75-full/2} 2n {0.75-full/2} 2.05n {0.75+above/2} 4n {0.75+above/2} 4.05n {0.75+full/2}
+ 6n {0.75+full/2} 6.05n {0.75+below/2} 8n {0.75+below/2} 8.05n {0.75-full/2} 10n {0.75-full/2} 10.05n {0.75+above/2}
+ 12n {0.75+above/2} 12.05n {0.75+full/2} 14n {0.75+full/2} 14.05n {0.75+below/2})
vinn heldn 0 pwl(0 {0.75+full/2} 2n {0.75+full/2} 2.05n {0.75-above/2} 4n {0.75-above/2} 4.05n {0.75-full/2}
+ 6n {0.75-full/2} 6.05n {0.75-below/2} 8n {0.75-below/2} 8.05n {0.75+full/2} 10n {0.75+full/2} 10.05n {0.75-above/2}
+ 12n {0.75-above/2} 12.05n {0.75-full/2} 14n {0.75-full/2} 14.05n {0.75-below/2})
rinp heldp inp 330
rinn heldn inn 330
chp inp vss 0.45p
chn inn vss 0.45p

* strobe and connect with 50 ps edges
vstrobe strobe_src 0 pulse(0 {vdd} 1.275n 50p 50p 0.65n {period})
vconnect connect_src 0 pulse({vdd} 0 1.925n 50p 50p 0.1n {period})
rstrobe strobe_src strobe 100
rconnect connect_src connect 100

* zero trim 100000
vtrim5 trim5 0 {vdd}
vtrim trim0 0 0

xdut vdd vss inp inn refp refn nbias trim5 trim0 trim0 trim0 trim0 trim0 strobe connect q comparator

* next stage
xload qb q vdd vss sg13g2_inv_1

.option method=gear reltol=1e-4
.save v(q) v(strobe) v(vdd) v(xdut.x2.gatep) v(xdut.x2.gaten) i(vdd)
.tran 5p 16n

.control
run
let half = v(vdd)[0] / 2

* decisions while STROBE is high, and Q held until the next STROBE
meas tran q0 find v(q) at=1.9n
meas tran q1 find v(q) at=3.9n
meas tran q2 find v(q) at=5.9n
meas tran q3 find v(q) at=7.9n
meas tran q4 find v(q) at=9.9n
meas tran q5 find v(q) at=11.9n
meas tran q6 find v(q) at=13.9n
meas tran h0 find v(q) at=3.25n
meas tran h1 find v(q) at=5.25n
meas tran h2 find v(q) at=7.25n
meas tran h3 find v(q) at=9.25n
meas tran h4 find v(q) at=11.25n
meas tran h5 find v(q) at=13.25n
meas tran h6 find v(q) at=15.25n
let decision_above = q1 gt half
let decision_below = q3 gt half
let errors = (q0 gt half) + (q1 lt half) + (q2 lt half) + (q3 gt half) + (q4 gt half) + (q5 lt half) + (q6 lt half)
let errors = errors + (h0 gt half) + (h1 lt half) + (h2 lt half) + (h3 gt half) + (h4 gt half) + (h5 lt half) + (h6 lt half)

* latch delay, STROBE rise to Q valid, both directions
meas tran rise_delay trig v(strobe) val=$&half td=3n rise=1 targ v(q) val=$&half td=3n rise=1
meas tran fall_delay trig v(strobe) val=$&half td=7n rise=1 targ v(q) val=$&half td=7n fall=1
let latch_ns = 1e9 * max(rise_delay, fall_delay)

* latch input differential at the strobe edge
let gate = v(xdut.x2.gatep) - v(xdut.x2.gaten)
meas tran gate_above find gate at=3.27n
meas tran gate_below find gate at=7.27n
let latch_input_above_mv = 1e3 * gate_above
let latch_input_below_mv = 1e3 * gate_below

* supply power over four periods
meas tran supply_current avg i(vdd) from=8n to=16n
let power_uw = -1e6 * supply_current * v(vdd)[0]

print decision_above decision_below errors latch_ns latch_input_above_mv latch_input_below_mv power_uw
.endc
.end
