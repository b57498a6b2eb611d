revised comparator slice: average supply current of the preamp and of the latch with its SR latch at 500 MS/s
.param tedge=50p

* phases after the rising clock edge, from the clock_phases runs at tt, ss and ff
.param slow={vdd < 1.15}
.param fast={vdd > 1.25}
.param connect_fall={slow ? 0.32n : fast ? 0.13n : 0.20n}
.param strobe_rise={slow ? 0.56n : fast ? 0.23n : 0.35n}
.param strobe_fall={slow ? 0.60n : fast ? 0.25n : 0.38n}
.param connect_rise={slow ? 0.82n : fast ? 0.34n : 0.52n}

* preamp and latch on supplies of their own
vpreamp vdd_preamp 0 {vdd}
vlatch vdd_latch 0 {vdd}
vss vss 0 0
vdrive drive 0 {vdd}

* bias from 50 uA
vpd pd 0 0
ibias drive ibias 50u
rbias drive ibias 1meg
xbias drive vss ibias pd nbias bias

* taps 15 and 1
vrefp refp 0 0.8375
vrefn refn 0 0.6625

* full scale of alternating sign, a new value each period
vsig sig 0 pulse(-0.2 0.2 0.3n {tedge} {tedge} {2n - tedge} 4n)
binp inp 0 v = 0.75 + v(sig) / 2
binn inn 0 v = 0.75 - v(sig) / 2

vstrobe strobe_src 0 pulse(0 {vdd} {strobe_rise} {tedge} {tedge} {1n + strobe_fall - strobe_rise - tedge} 2n)
vconnect connect_src 0 pulse({vdd} 0 {connect_fall} {tedge} {tedge} {1n + connect_rise - connect_fall - tedge} 2n)
rstrobe strobe_src strobe 100
rconnect connect_src connect 100

* zero trim
vtrim5 trim5 0 {vdd}
vtrim trim0 0 0

xpreamp vdd_preamp vss inp inn refp refn nbias trim5 trim0 trim0 trim0 trim0 trim0 prep pren slice_preamp
xlatch vdd_latch vss prep pren strobe connect latp latn slice_latch
xsr vdd_latch vss latp latn q slice_sr_latch
xload qb q drive vss sg13g2_inv_1

.control
save vpreamp#branch vlatch#branch vstrobe#branch v(q) v(vdd_latch)
tran 5p 20n

* averages over eight periods after the start
meas tran preamp_avg avg vpreamp#branch from=4n to=20n
meas tran latch_avg avg vlatch#branch from=4n to=20n

* charge drawn by the STROBE input over one rising edge
meas tran strobe_charge integ vstrobe#branch from=4.1n to=4.9n
let preamp_ua = -1e6 * preamp_avg
let latch_ua = -1e6 * latch_avg
let strobe_ff = -1e15 * strobe_charge / v(vdd_latch)[0]
print preamp_ua
print latch_ua
print strobe_ff

* the input alternates, so Q must change every period for the current to count
let half = v(vdd_latch)[0] / 2
let repeats = 0
let previous = -1
let period = 2
while period lt 10
  let sample_time = 2n * period + 1.9n
  meas tran level find v(q) at=$&sample_time
  let decision = level gt half
  if decision eq previous
    let repeats = repeats + 1
  end
  let previous = decision
  let period = period + 1
end
print repeats
.endc
.end
