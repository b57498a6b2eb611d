comparator 15 offset: bisection on the input, one decision a transient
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

* bias from 50 uA
vpd pd 0 0
ibias drive ibias 50u
rbias drive ibias 1meg
xbias vdd vss ibias pd nbias bias

* taps 15 and 1 through the ladder's end impedance
vtap15 tap15 0 0.8375
vtap1 tap1 0 0.6625
rtap15 tap15 refp 600
rtap1 tap1 refn 600

* static input at the nominal threshold plus delta
vinp heldp 0 {0.75 + (0.175 + delta) / 2}
vinn heldn 0 {0.75 - (0.175 + delta) / 2}
rinp heldp inp 100
rinn heldn inn 100
chp inp vss 0.45p
chn inn vss 0.45p

* connected from the start, CONNECT falls and STROBE rises as after a rising clock edge
vconnect connect_src 0 pwl(0 {vdd} {connect_fall} {vdd} {connect_fall + tedge} 0)
vstrobe strobe_src 0 pwl(0 0 {strobe_rise} 0 {strobe_rise + tedge} {vdd})
rconnect connect_src connect 100
rstrobe strobe_src strobe 100

* zero trim 100000
vtrim5 trim5 0 {vdd}
vtrim trim0 0 0

xdut vdd vss inp inn refp refn nbias trim5 trim0 trim0 trim0 trim0 trim0 strobe connect q slice_comparator
xload qb q vdd vss sg13g2_inv_1

* one preamp tail device copied at NBIAS, for its saturation voltage; the extracted slice is flat
* and keeps no device names
vreplica replica_drain 0 0.3
xreplica replica_drain nbias vss vss sg13_lv_nmos w=10u l=0.4u ng=2

.control
* operating point at the threshold; tail_margin.py takes the tail nodes from it
op
let replica_vdss = @n.xreplica.nsg13_lv_nmos[vdss]
print all > tail_op.txt
let supply = v(vdd)
let decide_at = v(decide_at) * 1e-9
save v(q) v(vdd) v(decide_at)

* bisection, Q high means the input lies above the threshold
setplot const
let half = op1.supply / 2
let decide = op1.decide_at
let stop = decide + 0.05n
let low = -0.032
let high = 0.032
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
let offset_mv = 1e3 * (low + high) / 2
let resolution_mv = 1e3 * (high - low)
print offset_mv
print resolution_mv
.endc
.end
