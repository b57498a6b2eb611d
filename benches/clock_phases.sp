clock_phases with its loads: fired and unfired ticks, power-down at both ends

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* PD high until 1.5 ns and again from 24.5 ns
vpd pd_source 0 pwl(0 {vdd} 1.475n {vdd} 1.525n 0 24.475n 0 24.525n {vdd})
rpd pd_source pd 1k
cpd pd 0 20f
xpdn pd_n pd bench 0 sg13g2_inv_1

* CK as at the top: the PD gate and an inv_4, rising at about 2k ns, with the sampler's 20 clock pins
vclock clock_source 0 pulse(0 {vdd} 1.96n 50p 50p 0.95n 2n)
xgate clock_n clock_source pd_n bench 0 sg13g2_nand2_1
xck ck clock_n bench 0 sg13g2_inv_4
cck ck 0 15f
csampler ck 0 56f

* FIRE from a flip-flop on CK like the sampler's, ticks 1 to 11 fire 1 1 0 1 0 0 1 0 1 1 1
vpattern pattern 0 pwl(0 0 1.275n 0 1.325n {vdd} 5.275n {vdd} 5.325n 0 7.275n 0 7.325n {vdd}
+ 9.275n {vdd} 9.325n 0 13.275n 0 13.325n {vdd} 15.275n {vdd} 15.325n 0 17.275n 0 17.325n {vdd})
xfire fire fire_n ck pattern pd_n bench 0 sg13g2_dfrbp_1
cfire fire 0 10f

xdut vdd 0 ck fire pd sample strobe connect capture clock_phases

* loads: two bootstrap inputs, 15 latches with their wire, the encoder's flip-flops
.subckt latch_load in vdd vss
x1 o1 in vdd vss sg13g2_inv_4
x2 o2 in vdd vss sg13g2_inv_4
x3 o3 in vdd vss sg13g2_inv_4
x4 o4 in vdd vss sg13g2_inv_4
x5 o5 in vdd vss sg13g2_inv_4
x6 o6 in vdd vss sg13g2_inv_4
x7 o7 in vdd vss sg13g2_inv_4
x8 o8 in vdd vss sg13g2_inv_4
x9 o9 in vdd vss sg13g2_inv_4
x10 o10 in vdd vss sg13g2_inv_4
x11 o11 in vdd vss sg13g2_inv_4
x12 o12 in vdd vss sg13g2_inv_4
x13 o13 in vdd vss sg13g2_inv_4
x14 o14 in vdd vss sg13g2_inv_4
x15 o15 in vdd vss sg13g2_inv_4
cwire in vss 30f
.ends
xstrobe_load strobe vdd 0 latch_load
xconnect_load connect vdd 0 latch_load
xsample1 s1 sample vdd 0 sg13g2_inv_4
xsample2 s2 sample vdd 0 sg13g2_inv_4
xsample3 s3 sample vdd 0 sg13g2_inv_4
csample sample 0 10f
xcapture_n capture_n capture vdd 0 sg13g2_inv_1
xff1 q1 qn1 capture_n 0 pd_n vdd 0 sg13g2_dfrbp_1
xff2 q2 qn2 capture 0 pd_n vdd 0 sg13g2_dfrbp_1
xff3 q3 qn3 capture 0 pd_n vdd 0 sg13g2_dfrbp_1
xff4 q4 qn4 capture 0 pd_n vdd 0 sg13g2_dfrbp_1
xff5 q5 qn5 capture 0 pd_n vdd 0 sg13g2_dfrbp_1
xff6 q6 qn6 capture 0 pd_n vdd 0 sg13g2_dfrbp_1
xff7 q7 qn7 capture 0 pd_n vdd 0 sg13g2_dfrbp_1
ccapture capture 0 15f

.control
save v(vdd) v(ck) v(sample) v(strobe) v(connect) v(capture)
tran 20p 27n
let supply = v(vdd)[0]
let half = supply / 2
let low = supply / 10
let high = supply - low

* windows follow the first rising CK edge, nominally at 2 ns
meas tran first_edge when v(ck)=$&half rise=1
let offset = first_edge - 2n

* edges after the fired ticks 1 and 2: hold of tick 2 from 5 ns, rising edge at 6 ns, falling edge at 7 ns
let t_hold = offset + 4.5n
let t_rise = offset + 5.5n
let t_fall = offset + 6.5n
meas tran connect_fall trig v(ck) val=$&half rise=1 td=$&t_rise targ v(connect) val=$&half fall=1 td=$&t_rise
meas tran strobe_rise trig v(ck) val=$&half rise=1 td=$&t_rise targ v(strobe) val=$&half rise=1 td=$&t_rise
meas tran sample_rise trig v(ck) val=$&half rise=1 td=$&t_rise targ v(sample) val=$&half rise=1 td=$&t_rise
meas tran capture_rise trig v(ck) val=$&half rise=1 td=$&t_rise targ v(capture) val=$&half rise=1 td=$&t_rise
meas tran sample_fall trig v(ck) val=$&half fall=1 td=$&t_hold targ v(sample) val=$&half fall=1 td=$&t_hold
meas tran strobe_fall trig v(ck) val=$&half fall=1 td=$&t_fall targ v(strobe) val=$&half fall=1 td=$&t_fall
meas tran connect_rise trig v(ck) val=$&half fall=1 td=$&t_fall targ v(connect) val=$&half rise=1 td=$&t_fall
meas tran strobe_width trig v(strobe) val=$&half rise=1 td=$&t_rise targ v(strobe) val=$&half fall=1 td=$&t_fall
let t_track = offset + 3.5n
meas tran tracking trig v(sample) val=$&half rise=1 td=$&t_track targ v(sample) val=$&half fall=1 td=$&t_hold
meas tran settle_window trig v(sample) val=$&half fall=1 td=$&t_hold targ v(connect) val=$&half fall=1 td=$&t_rise

* level in every window: SAMPLE held in fired ticks and tracking in unfired ones, STROBE only after a fired hold, CONNECT low in every high phase
compose fired values 1 1 0 1 0 0 1 0 1 1
let glitches = 0
let k = 1
while k <= 10
  let start = 2n * k + offset
  let f = fired[k - 1]
  if f
    meas tran level max v(sample) from=$&start+1.6n to=$&start+1.95n
    let glitches = glitches + (level gt low)
    meas tran level min v(strobe) from=$&start+2.7n to=$&start+2.95n
    let glitches = glitches + (level lt high)
  else
    meas tran level min v(sample) from=$&start+0.6n to=$&start+2.95n
    let glitches = glitches + (level lt high)
    meas tran level max v(strobe) from=$&start+1.7n to=$&start+3.5n
    let glitches = glitches + (level gt low)
  end
  meas tran level max v(connect) from=$&start+0.6n to=$&start+0.95n
  let glitches = glitches + (level gt low)
  meas tran level min v(connect) from=$&start+1.93n to=$&start+2.03n
  let glitches = glitches + (level lt high)
  let k = k + 1
end

* power-down from 24.5 ns: held, no strobe
meas tran sample_pd max v(sample) from=25.5n to=27n
meas tran strobe_pd max v(strobe) from=25.5n to=27n
let pd_errors = (sample_pd gt low) + (strobe_pd gt low)

let connect_fall_ps = connect_fall * 1e12
let strobe_rise_ps = strobe_rise * 1e12
let sample_rise_ps = sample_rise * 1e12
let strobe_after_connect_ps = (strobe_rise - connect_fall) * 1e12
let sample_after_connect_ps = (sample_rise - connect_fall) * 1e12
let capture_ps = capture_rise * 1e12
let sample_fall_ps = sample_fall * 1e12
let strobe_fall_ps = strobe_fall * 1e12
let connect_rise_ns = connect_rise * 1e9
let short_ps = (connect_rise - strobe_fall) * 1e12
let tracking_ns = tracking * 1e9
let settle_window_ns = settle_window * 1e9
let strobe_width_ns = strobe_width * 1e9
echo "connect_fall_ps = $&connect_fall_ps"
echo "strobe_rise_ps = $&strobe_rise_ps"
echo "sample_rise_ps = $&sample_rise_ps"
echo "strobe_after_connect_ps = $&strobe_after_connect_ps"
echo "sample_after_connect_ps = $&sample_after_connect_ps"
echo "capture_ps = $&capture_ps"
echo "sample_fall_ps = $&sample_fall_ps"
echo "strobe_fall_ps = $&strobe_fall_ps"
echo "connect_rise_ns = $&connect_rise_ns"
echo "short_ps = $&short_ps"
echo "tracking_ns = $&tracking_ns"
echo "settle_window_ns = $&settle_window_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "glitches = $&glitches"
echo "pd_errors = $&pd_errors"
.endc
.end
