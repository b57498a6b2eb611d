latch and SR latch alone: offset at the latch input, bisection, one decision a transient
.param delta=0 tedge=50p

* phases after the rising clock edge, from the clock_phases runs at tt, ss and ff
.param slow={vdd < 1.15}
.param fast={vdd > 1.25}
.param connect_fall={slow ? 0.32n : fast ? 0.13n : 0.20n}
.param strobe_rise={slow ? 0.56n : fast ? 0.23n : 0.35n}
.param decide={strobe_rise + 0.95n}
vdecide decide_at 0 {decide * 1e9}

* supplies, the drivers have their own
vdd vdd 0 {vdd}
vss vss 0 0
vdrive drive 0 {vdd}

* a source like the preamp output: 3.5 kohm loads at VDD - 0.34 V, drain and wire capacitance
blp lp_src 0 v = v(drive) - 0.34 + delta / 2
bln ln_src 0 v = v(drive) - 0.34 - delta / 2
rlp lp_src inp 3.5k
rln ln_src inn 3.5k
clp inp vss 40f
cln inn vss 40f

* connected from the start, CONNECT falls and STROBE rises as after a rising clock edge
vconnect connect_src 0 pwl(0 {vdd} {connect_fall} {vdd} {connect_fall + tedge} 0)
vstrobe strobe_src 0 pwl(0 0 {strobe_rise} 0 {strobe_rise + tedge} {vdd})
rconnect connect_src connect 100
rstrobe strobe_src strobe 100

xlatch vdd vss inp inn strobe connect set reset slice_latch
xsr vdd vss set reset q slice_sr_latch
xload qb q vdd vss sg13g2_inv_1

.control
save v(q) v(vdd) v(decide_at)
op
let supply = v(vdd)
let decide_at = v(decide_at) * 1e-9

* bisection, Q high means the input lies above the latch threshold
setplot const
let half = op1.supply / 2
let decide = op1.decide_at
let stop = decide + 0.05n
let low = -0.05
let high = 0.05
let step = 0
while step lt 10
  let middle = (low + high) / 2
  alterparam delta = $&middle
  reset
  tran 10p $&stop
  let decide_now = const.decide
  meas tran decision find v(q) at=$&decide_now
  if decision gt const.half
    let const.high = const.middle
  else
    let const.low = const.middle
  end
  setplot const
  destroy tran1
  let step = step + 1
end
let latch_offset_mv = 1e3 * (low + high) / 2
let resolution_mv = 1e3 * (high - low)
print latch_offset_mv
print resolution_mv
.endc
.end
