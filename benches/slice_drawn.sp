drawn comparator 15 slice: decisions 2 mV from the threshold after full-scale steps, preamp gain, latch delay, memory
.param full=0.2 thr=0.175 near=0.002 tedge=50p

* phases after the rising clock edge, from the clock_phases runs at tt, ss and ff
.param slow={vdd < 1.15}
.param fast={vdd > 1.25}
.param connect_fall={slow ? 0.32n : fast ? 0.13n : 0.20n}
.param track={slow ? 0.45n : fast ? 0.18n : 0.27n}
.param strobe_rise={slow ? 0.56n : fast ? 0.23n : 0.35n}
.param strobe_fall={slow ? 0.60n : fast ? 0.25n : 0.38n}
.param connect_rise={slow ? 0.82n : fast ? 0.34n : 0.52n}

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

* held input, one differential value a period, stepping when tracking starts
.func at(n) {2n*n + track}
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

* STROBE from its rise after the rising edge to its fall after the falling edge, CONNECT low around the rising edge
vstrobe strobe_src 0 pulse(0 {vdd} {strobe_rise} {tedge} {tedge} {1n + strobe_fall - strobe_rise - tedge} 2n)
vconnect connect_src 0 pulse({vdd} 0 {connect_fall} {tedge} {tedge} {1n + connect_rise - connect_fall - tedge} 2n)
rstrobe strobe_src strobe 100
rconnect connect_src connect 100

* zero trim 100000
vtrim5 trim5 0 {vdd}
vtrim trim0 0 0

xdut vdd vss inp inn refp refn nbias trim5 trim0 trim0 trim0 trim0 trim0 strobe connect q slice_comparator
xload qb q vdd vss sg13g2_inv_1

* latch and SR latch alone, 1 mV of alternating sign from a source like the preamp
vlatch_cm lcm 0 {vdd - 0.34}
vlatch_sig lsig 0 pwl(0 -1m {at(1)} -1m {at(1)+tedge} 1m {at(3)} 1m {at(3)+tedge} -1m {at(5)} -1m {at(5)+tedge} 1m
+ {at(7)} 1m {at(7)+tedge} -1m)
blp lp_src 0 v = v(lcm) + v(lsig) / 2
bln ln_src 0 v = v(lcm) - v(lsig) / 2
rlp lp_src lp 3.5k
rln ln_src ln 3.5k
clp lp vss 60f
cln ln vss 60f
xlatch vdd vss lp ln strobe connect lset lreset slice_latch
xsr vdd vss lset lreset lq slice_sr_latch
xlload lqb lq vdd vss sg13g2_inv_1

.control
save v(vdd) v(xdut.prep) v(xdut.pren) v(q) v(lq) v(strobe) v(connect) v(xdut.x2.gatep) v(xdut.x2.gaten)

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
meas tran strobe_at when v(strobe)=half rise=1
meas tran connect_at when v(connect)=half fall=1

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
  let valid_time = 2n * (sample + 1) + strobe_at + 0.8n
  let held_time = 2n * (sample + 2) + strobe_at + 0.02n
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
let plus_at = 20n + connect_at - 0.01n
let minus_at = 24n + connect_at - 0.01n
meas tran after_plus find gate at=$&plus_at
meas tran after_minus find gate at=$&minus_at
let memory_mv = 1e3 * abs(after_plus - after_minus) / const.gain_15
print memory_mv
.endc
.end
