comparator 15 slice: decisions 2 mV from the threshold after full-scale steps, preamp gain, latch delay, memory
.param full=0.2 thr=0.175 near=0.002 tedge=50p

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
vrefp tapp 0 0.8375
vrefn tapn 0 0.6625
rrefp tapp refp 600
rrefn tapn refn 600

* held input, one differential value a period, stepping 0.1 ns after each rising edge
.func at(n) {2n*n + 0.1n}
vsig sig 0 pwl(0 0 {at(0)} 0 {at(0)+tedge} {-full}
+ {at(1)} {-full} {at(1)+tedge} {thr+near} {at(2)} {thr+near} {at(2)+tedge} {full}
+ {at(3)} {full} {at(3)+tedge} {thr-near} {at(4)} {thr-near} {at(4)+tedge} {-full}
+ {at(5)} {-full} {at(5)+tedge} {thr-near} {at(6)} {thr-near} {at(6)+tedge} {full}
+ {at(7)} {full} {at(7)+tedge} {thr+near} {at(8)} {thr+near} {at(8)+tedge} {full}
+ {at(9)} {full} {at(9)+tedge} {thr} {at(10)} {thr} {at(10)+tedge} {-full}
+ {at(11)} {-full} {at(11)+tedge} {thr} {at(12)} {thr} {at(12)+tedge} {-full})
vshift shift 0 0
binp heldp 0 v = 0.75 + (v(sig) + v(shift)) / 2
binn heldn 0 v = 0.75 - (v(sig) + v(shift)) / 2
rinp heldp inp 100
rinn heldn inn 100
chp inp vss 0.45p
chn inn vss 0.45p

* STROBE high from 0.1 to 1.0 ns, CONNECT high from 1.1 to 2.05 ns
vstrobe strobe_src 0 pulse(0 {vdd} 0.1n {tedge} {tedge} 0.85n 2n)
vconnect connect_src 0 pulse(0 {vdd} 1.1n {tedge} {tedge} 0.9n 2n)
rstrobe strobe_src strobe 100
rconnect connect_src connect 100

* zero trim 100000
vtrim5 trim5 0 {vdd}
vtrim trim0 0 0

xdut vdd vss inp inn refp refn nbias trim5 trim0 trim0 trim0 trim0 trim0 strobe connect q comparator
xload qb q vdd vss sg13g2_inv_1

* latch and SR latch alone, 1 mV of alternating sign from a source like the preamp
vlatch_cm lcm 0 {vdd - 0.36}
vlatch_sig lsig 0 pwl(0 -1m {at(1)} -1m {at(1)+tedge} 1m {at(3)} 1m {at(3)+tedge} -1m {at(5)} -1m {at(5)+tedge} 1m
+ {at(7)} 1m {at(7)+tedge} -1m)
blp lp_src 0 v = v(lcm) + v(lsig) / 2
bln ln_src 0 v = v(lcm) - v(lsig) / 2
rlp lp_src lp 3.6k
rln ln_src ln 3.6k
clp lp vss 60f
cln ln vss 60f
xlatch vdd vss lp ln strobe connect lset lreset latch
xsr vdd vss lset lreset lq sr_latch
xlload lqb lq vdd vss sg13g2_inv_1

.control
save v(vdd) v(xdut.prep) v(xdut.pren) v(q) v(lq) v(strobe) v(xdut.x2.gatep) v(xdut.x2.gaten)

* incremental gain of the preamp at the thresholds of comparators 1, 8 and 15
let gains = vector(3)
let levels = vector(2)
let index = 0
foreach k 1 8 15
  let tap = 0.65 + 0.0125 * $k
  let mirror = 1.5 - tap
  let threshold = ($k - 8) * 0.025
  alter vrefp = $&tap
  alter vrefn = $&mirror
  alter vshift = $&threshold
  op
  let levels[0] = v(xdut.prep) - v(xdut.pren)
  let threshold = threshold + 0.001
  alter vshift = $&threshold
  op
  let levels[1] = v(xdut.prep) - v(xdut.pren)
  let gains[index] = (levels[1] - levels[0]) / 0.001
  let index = index + 1
end
setplot const
let gain_1 = gains[0]
let gain_8 = gains[1]
let gain_15 = gains[2]
let gain_min = vecmin(gains)
print gain_1
print gain_8
print gain_15
print gain_min
alter vrefp = 0.8375
alter vrefn = 0.6625
alter vshift = 0

tran 5p 25n
let half = v(vdd)[0] / 2

* decisions while STROBE is high, and held after it falls
let expected = vector(8)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 1
let expected[3] = 0
let expected[4] = 0
let expected[5] = 0
let expected[6] = 1
let expected[7] = 1
let errors = 0
let sample = 0
while sample lt 8
  let valid_time = 2n * (sample + 1) + 0.9n
  let held_time = 2n * (sample + 2) + 0.08n
  meas tran decided find v(q) at=$&valid_time
  meas tran held find v(q) at=$&held_time
  let wrong = abs((decided gt half) - expected[sample]) + abs((held gt half) - expected[sample])
  let errors = errors + wrong
  let sample = sample + 1
end
print errors

* latch delay, STROBE rise to Q at half the supply, 1 mV at the latch input
meas tran rise_first trig v(strobe) val=$&half td=3.5n rise=1 targ v(lq) val=$&half td=3.5n rise=1
meas tran fall_first trig v(strobe) val=$&half td=7.5n rise=1 targ v(lq) val=$&half td=7.5n fall=1
meas tran rise_second trig v(strobe) val=$&half td=11.5n rise=1 targ v(lq) val=$&half td=11.5n rise=1
meas tran fall_second trig v(strobe) val=$&half td=15.5n rise=1 targ v(lq) val=$&half td=15.5n fall=1
let latch_ns = 1e9 * max(max(rise_first, fall_first), max(rise_second, fall_second))
print latch_ns

* memory: latch input at the end of CONNECT for a sample at the threshold after +FS and after -FS
let gate = v(xdut.x2.gatep) - v(xdut.x2.gaten)
meas tran after_plus find gate at=20.04n
meas tran after_minus find gate at=24.04n
let memory_mv = 1e3 * abs(after_plus - after_minus) / const.gain_15
print memory_mv
.endc
.end
