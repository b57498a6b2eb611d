comparator 15 offset: bisection on the input with one decision per transient
.param vdd=1.2
.param delta=0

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

* static input at the nominal threshold plus delta
vinp heldp 0 {0.75 + (0.175 + delta) / 2}
vinn heldn 0 {0.75 - (0.175 + delta) / 2}
rinp heldp inp 330
rinn heldn inn 330
chp inp vss 0.45p
chn inn vss 0.45p

* one strobe
vstrobe strobe_src 0 pulse(0 {vdd} 1.275n 50p 50p 0.65n 2n)
vconnect connect_src 0 pulse({vdd} 0 1.925n 50p 50p 0.1n 2n)
rstrobe strobe_src strobe 100
rconnect connect_src connect 100

* zero trim 100000
vtrim5 trim5 0 {vdd}
vtrim trim0 0 0

xdut vdd vss inp inn refp refn nbias trim5 trim0 trim0 trim0 trim0 trim0 strobe connect q comparator
xload qb q vdd vss sg13g2_inv_1

.option method=gear reltol=1e-4
.save v(q) v(vdd)
.ic v(q)=0

.control

* tail headroom at the threshold, the lower of the two tails
op
let vds_a = @n.xdut.x1.xm4.nsg13_lv_nmos[vds]
let vds_b = @n.xdut.x1.xm8.nsg13_lv_nmos[vds]
let sat_a = @n.xdut.x1.xm4.nsg13_lv_nmos[vdss]
let sat_b = @n.xdut.x1.xm8.nsg13_lv_nmos[vdss]
let margin_a = vds_a - sat_a
let margin_b = vds_b - sat_b
let tail_margin_mv = 1e3 * margin_a
if margin_b lt margin_a
  let tail_margin_mv = 1e3 * margin_b
end
let supply = v(vdd)

* bisection, Q high means the input lies above the threshold
setplot const
let half = op1.supply / 2
let low = -0.032
let high = 0.032
let step = 0
while step lt 10
  let middle = (low + high) / 2
  alterparam delta = $&middle
  reset
  tran 10p 1.9n
  meas tran decision find v(q) at=1.85n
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
let tail_margin_mv = op1.tail_margin_mv
print offset_mv tail_margin_mv resolution_mv
.endc
.end
