comparator array trim: trim steps from static preamps, codes from decisions, residual after trim
.param tedge=50p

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
vpd pd 0 0

* references through their source resistance, and the ladder
vrefp refp_src 0 0.85
vrefn refn_src 0 0.65
rrefp refp_src refp 20
rrefn refn_src refn 20
xladder vdd vss refp refn pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder

* bias from 50 uA
ibias drive ibias 50u
rbias drive ibias 1meg
xbias vdd vss ibias pd nbias bias

* connected from the start, CONNECT falls and STROBE rises as after a rising clock edge
vconnect connect_src 0 pwl(0 {vdd} {connect_fall} {vdd} {connect_fall + tedge} 0)
vstrobe strobe_src 0 pwl(0 0 {strobe_rise} 0 {strobe_rise + tedge} {vdd})
rconnect connect_src connect 100
rstrobe strobe_src strobe 100

* trim pin levels from a signed code, magnitude on trim4 to trim0 and sign on trim5;
* between whole codes the levels move linearly, because newton fails on a whole step and
* the dc sweep would fall back to a fresh operating point at every code
.func fraction(code) {code - floor(code)}
.func bitlevel(code, weight) {vdd * (floor(abs(code) / weight) - 2 * floor(abs(code) / (2 * weight)))}
.func signlevel(code) {vdd * (code >= 0)}
.func trimbit(code, weight) {(1 - fraction(code)) * bitlevel(floor(code), weight) + fraction(code) * bitlevel(floor(code) + 1, weight)}
.func trimsign(code) {(1 - fraction(code)) * signlevel(floor(code)) + fraction(code) * signlevel(floor(code) + 1)}

* code added to every comparator's own, swept by the dc analysis
vsweep sweep 0 0

* the model bench sets this to 1 for the thresholds at code 0 and the results file
vmodel model 0 0

* comparators, each with its own input at its own threshold and its own trim pins
vinp1 heldp1 0 0.662500
vinn1 heldn1 0 0.837500
rinp1 heldp1 inp1 100
rinn1 heldn1 inn1 100
chp1 inp1 vss 0.45p
chn1 inn1 vss 0.45p
vcode1 code1 0 0
btrim0c1 trim0c1 0 v = trimbit(v(sweep) + v(code1), 1)
btrim1c1 trim1c1 0 v = trimbit(v(sweep) + v(code1), 2)
btrim2c1 trim2c1 0 v = trimbit(v(sweep) + v(code1), 4)
btrim3c1 trim3c1 0 v = trimbit(v(sweep) + v(code1), 8)
btrim4c1 trim4c1 0 v = trimbit(v(sweep) + v(code1), 16)
btrim5c1 trim5c1 0 v = trimsign(v(sweep) + v(code1))
xcomparator1 vdd vss inp1 inn1 tap1 tap15 nbias trim5c1 trim4c1 trim3c1 trim2c1 trim1c1 trim0c1 strobe connect q1 slice_comparator
xload1 qb1 q1 vdd vss sg13g2_inv_1
vinp2 heldp2 0 0.675000
vinn2 heldn2 0 0.825000
rinp2 heldp2 inp2 100
rinn2 heldn2 inn2 100
chp2 inp2 vss 0.45p
chn2 inn2 vss 0.45p
vcode2 code2 0 0
btrim0c2 trim0c2 0 v = trimbit(v(sweep) + v(code2), 1)
btrim1c2 trim1c2 0 v = trimbit(v(sweep) + v(code2), 2)
btrim2c2 trim2c2 0 v = trimbit(v(sweep) + v(code2), 4)
btrim3c2 trim3c2 0 v = trimbit(v(sweep) + v(code2), 8)
btrim4c2 trim4c2 0 v = trimbit(v(sweep) + v(code2), 16)
btrim5c2 trim5c2 0 v = trimsign(v(sweep) + v(code2))
xcomparator2 vdd vss inp2 inn2 tap2 tap14 nbias trim5c2 trim4c2 trim3c2 trim2c2 trim1c2 trim0c2 strobe connect q2 slice_comparator
xload2 qb2 q2 vdd vss sg13g2_inv_1
vinp3 heldp3 0 0.687500
vinn3 heldn3 0 0.812500
rinp3 heldp3 inp3 100
rinn3 heldn3 inn3 100
chp3 inp3 vss 0.45p
chn3 inn3 vss 0.45p
vcode3 code3 0 0
btrim0c3 trim0c3 0 v = trimbit(v(sweep) + v(code3), 1)
btrim1c3 trim1c3 0 v = trimbit(v(sweep) + v(code3), 2)
btrim2c3 trim2c3 0 v = trimbit(v(sweep) + v(code3), 4)
btrim3c3 trim3c3 0 v = trimbit(v(sweep) + v(code3), 8)
btrim4c3 trim4c3 0 v = trimbit(v(sweep) + v(code3), 16)
btrim5c3 trim5c3 0 v = trimsign(v(sweep) + v(code3))
xcomparator3 vdd vss inp3 inn3 tap3 tap13 nbias trim5c3 trim4c3 trim3c3 trim2c3 trim1c3 trim0c3 strobe connect q3 slice_comparator
xload3 qb3 q3 vdd vss sg13g2_inv_1
vinp4 heldp4 0 0.700000
vinn4 heldn4 0 0.800000
rinp4 heldp4 inp4 100
rinn4 heldn4 inn4 100
chp4 inp4 vss 0.45p
chn4 inn4 vss 0.45p
vcode4 code4 0 0
btrim0c4 trim0c4 0 v = trimbit(v(sweep) + v(code4), 1)
btrim1c4 trim1c4 0 v = trimbit(v(sweep) + v(code4), 2)
btrim2c4 trim2c4 0 v = trimbit(v(sweep) + v(code4), 4)
btrim3c4 trim3c4 0 v = trimbit(v(sweep) + v(code4), 8)
btrim4c4 trim4c4 0 v = trimbit(v(sweep) + v(code4), 16)
btrim5c4 trim5c4 0 v = trimsign(v(sweep) + v(code4))
xcomparator4 vdd vss inp4 inn4 tap4 tap12 nbias trim5c4 trim4c4 trim3c4 trim2c4 trim1c4 trim0c4 strobe connect q4 slice_comparator
xload4 qb4 q4 vdd vss sg13g2_inv_1
vinp5 heldp5 0 0.712500
vinn5 heldn5 0 0.787500
rinp5 heldp5 inp5 100
rinn5 heldn5 inn5 100
chp5 inp5 vss 0.45p
chn5 inn5 vss 0.45p
vcode5 code5 0 0
btrim0c5 trim0c5 0 v = trimbit(v(sweep) + v(code5), 1)
btrim1c5 trim1c5 0 v = trimbit(v(sweep) + v(code5), 2)
btrim2c5 trim2c5 0 v = trimbit(v(sweep) + v(code5), 4)
btrim3c5 trim3c5 0 v = trimbit(v(sweep) + v(code5), 8)
btrim4c5 trim4c5 0 v = trimbit(v(sweep) + v(code5), 16)
btrim5c5 trim5c5 0 v = trimsign(v(sweep) + v(code5))
xcomparator5 vdd vss inp5 inn5 tap5 tap11 nbias trim5c5 trim4c5 trim3c5 trim2c5 trim1c5 trim0c5 strobe connect q5 slice_comparator
xload5 qb5 q5 vdd vss sg13g2_inv_1
vinp6 heldp6 0 0.725000
vinn6 heldn6 0 0.775000
rinp6 heldp6 inp6 100
rinn6 heldn6 inn6 100
chp6 inp6 vss 0.45p
chn6 inn6 vss 0.45p
vcode6 code6 0 0
btrim0c6 trim0c6 0 v = trimbit(v(sweep) + v(code6), 1)
btrim1c6 trim1c6 0 v = trimbit(v(sweep) + v(code6), 2)
btrim2c6 trim2c6 0 v = trimbit(v(sweep) + v(code6), 4)
btrim3c6 trim3c6 0 v = trimbit(v(sweep) + v(code6), 8)
btrim4c6 trim4c6 0 v = trimbit(v(sweep) + v(code6), 16)
btrim5c6 trim5c6 0 v = trimsign(v(sweep) + v(code6))
xcomparator6 vdd vss inp6 inn6 tap6 tap10 nbias trim5c6 trim4c6 trim3c6 trim2c6 trim1c6 trim0c6 strobe connect q6 slice_comparator
xload6 qb6 q6 vdd vss sg13g2_inv_1
vinp7 heldp7 0 0.737500
vinn7 heldn7 0 0.762500
rinp7 heldp7 inp7 100
rinn7 heldn7 inn7 100
chp7 inp7 vss 0.45p
chn7 inn7 vss 0.45p
vcode7 code7 0 0
btrim0c7 trim0c7 0 v = trimbit(v(sweep) + v(code7), 1)
btrim1c7 trim1c7 0 v = trimbit(v(sweep) + v(code7), 2)
btrim2c7 trim2c7 0 v = trimbit(v(sweep) + v(code7), 4)
btrim3c7 trim3c7 0 v = trimbit(v(sweep) + v(code7), 8)
btrim4c7 trim4c7 0 v = trimbit(v(sweep) + v(code7), 16)
btrim5c7 trim5c7 0 v = trimsign(v(sweep) + v(code7))
xcomparator7 vdd vss inp7 inn7 tap7 tap9 nbias trim5c7 trim4c7 trim3c7 trim2c7 trim1c7 trim0c7 strobe connect q7 slice_comparator
xload7 qb7 q7 vdd vss sg13g2_inv_1
vinp8 heldp8 0 0.750000
vinn8 heldn8 0 0.750000
rinp8 heldp8 inp8 100
rinn8 heldn8 inn8 100
chp8 inp8 vss 0.45p
chn8 inn8 vss 0.45p
vcode8 code8 0 0
btrim0c8 trim0c8 0 v = trimbit(v(sweep) + v(code8), 1)
btrim1c8 trim1c8 0 v = trimbit(v(sweep) + v(code8), 2)
btrim2c8 trim2c8 0 v = trimbit(v(sweep) + v(code8), 4)
btrim3c8 trim3c8 0 v = trimbit(v(sweep) + v(code8), 8)
btrim4c8 trim4c8 0 v = trimbit(v(sweep) + v(code8), 16)
btrim5c8 trim5c8 0 v = trimsign(v(sweep) + v(code8))
xcomparator8 vdd vss inp8 inn8 tap8 tap8 nbias trim5c8 trim4c8 trim3c8 trim2c8 trim1c8 trim0c8 strobe connect q8 slice_comparator
xload8 qb8 q8 vdd vss sg13g2_inv_1
vinp9 heldp9 0 0.762500
vinn9 heldn9 0 0.737500
rinp9 heldp9 inp9 100
rinn9 heldn9 inn9 100
chp9 inp9 vss 0.45p
chn9 inn9 vss 0.45p
vcode9 code9 0 0
btrim0c9 trim0c9 0 v = trimbit(v(sweep) + v(code9), 1)
btrim1c9 trim1c9 0 v = trimbit(v(sweep) + v(code9), 2)
btrim2c9 trim2c9 0 v = trimbit(v(sweep) + v(code9), 4)
btrim3c9 trim3c9 0 v = trimbit(v(sweep) + v(code9), 8)
btrim4c9 trim4c9 0 v = trimbit(v(sweep) + v(code9), 16)
btrim5c9 trim5c9 0 v = trimsign(v(sweep) + v(code9))
xcomparator9 vdd vss inp9 inn9 tap9 tap7 nbias trim5c9 trim4c9 trim3c9 trim2c9 trim1c9 trim0c9 strobe connect q9 slice_comparator
xload9 qb9 q9 vdd vss sg13g2_inv_1
vinp10 heldp10 0 0.775000
vinn10 heldn10 0 0.725000
rinp10 heldp10 inp10 100
rinn10 heldn10 inn10 100
chp10 inp10 vss 0.45p
chn10 inn10 vss 0.45p
vcode10 code10 0 0
btrim0c10 trim0c10 0 v = trimbit(v(sweep) + v(code10), 1)
btrim1c10 trim1c10 0 v = trimbit(v(sweep) + v(code10), 2)
btrim2c10 trim2c10 0 v = trimbit(v(sweep) + v(code10), 4)
btrim3c10 trim3c10 0 v = trimbit(v(sweep) + v(code10), 8)
btrim4c10 trim4c10 0 v = trimbit(v(sweep) + v(code10), 16)
btrim5c10 trim5c10 0 v = trimsign(v(sweep) + v(code10))
xcomparator10 vdd vss inp10 inn10 tap10 tap6 nbias trim5c10 trim4c10 trim3c10 trim2c10 trim1c10 trim0c10 strobe connect q10 slice_comparator
xload10 qb10 q10 vdd vss sg13g2_inv_1
vinp11 heldp11 0 0.787500
vinn11 heldn11 0 0.712500
rinp11 heldp11 inp11 100
rinn11 heldn11 inn11 100
chp11 inp11 vss 0.45p
chn11 inn11 vss 0.45p
vcode11 code11 0 0
btrim0c11 trim0c11 0 v = trimbit(v(sweep) + v(code11), 1)
btrim1c11 trim1c11 0 v = trimbit(v(sweep) + v(code11), 2)
btrim2c11 trim2c11 0 v = trimbit(v(sweep) + v(code11), 4)
btrim3c11 trim3c11 0 v = trimbit(v(sweep) + v(code11), 8)
btrim4c11 trim4c11 0 v = trimbit(v(sweep) + v(code11), 16)
btrim5c11 trim5c11 0 v = trimsign(v(sweep) + v(code11))
xcomparator11 vdd vss inp11 inn11 tap11 tap5 nbias trim5c11 trim4c11 trim3c11 trim2c11 trim1c11 trim0c11 strobe connect q11 slice_comparator
xload11 qb11 q11 vdd vss sg13g2_inv_1
vinp12 heldp12 0 0.800000
vinn12 heldn12 0 0.700000
rinp12 heldp12 inp12 100
rinn12 heldn12 inn12 100
chp12 inp12 vss 0.45p
chn12 inn12 vss 0.45p
vcode12 code12 0 0
btrim0c12 trim0c12 0 v = trimbit(v(sweep) + v(code12), 1)
btrim1c12 trim1c12 0 v = trimbit(v(sweep) + v(code12), 2)
btrim2c12 trim2c12 0 v = trimbit(v(sweep) + v(code12), 4)
btrim3c12 trim3c12 0 v = trimbit(v(sweep) + v(code12), 8)
btrim4c12 trim4c12 0 v = trimbit(v(sweep) + v(code12), 16)
btrim5c12 trim5c12 0 v = trimsign(v(sweep) + v(code12))
xcomparator12 vdd vss inp12 inn12 tap12 tap4 nbias trim5c12 trim4c12 trim3c12 trim2c12 trim1c12 trim0c12 strobe connect q12 slice_comparator
xload12 qb12 q12 vdd vss sg13g2_inv_1
vinp13 heldp13 0 0.812500
vinn13 heldn13 0 0.687500
rinp13 heldp13 inp13 100
rinn13 heldn13 inn13 100
chp13 inp13 vss 0.45p
chn13 inn13 vss 0.45p
vcode13 code13 0 0
btrim0c13 trim0c13 0 v = trimbit(v(sweep) + v(code13), 1)
btrim1c13 trim1c13 0 v = trimbit(v(sweep) + v(code13), 2)
btrim2c13 trim2c13 0 v = trimbit(v(sweep) + v(code13), 4)
btrim3c13 trim3c13 0 v = trimbit(v(sweep) + v(code13), 8)
btrim4c13 trim4c13 0 v = trimbit(v(sweep) + v(code13), 16)
btrim5c13 trim5c13 0 v = trimsign(v(sweep) + v(code13))
xcomparator13 vdd vss inp13 inn13 tap13 tap3 nbias trim5c13 trim4c13 trim3c13 trim2c13 trim1c13 trim0c13 strobe connect q13 slice_comparator
xload13 qb13 q13 vdd vss sg13g2_inv_1
vinp14 heldp14 0 0.825000
vinn14 heldn14 0 0.675000
rinp14 heldp14 inp14 100
rinn14 heldn14 inn14 100
chp14 inp14 vss 0.45p
chn14 inn14 vss 0.45p
vcode14 code14 0 0
btrim0c14 trim0c14 0 v = trimbit(v(sweep) + v(code14), 1)
btrim1c14 trim1c14 0 v = trimbit(v(sweep) + v(code14), 2)
btrim2c14 trim2c14 0 v = trimbit(v(sweep) + v(code14), 4)
btrim3c14 trim3c14 0 v = trimbit(v(sweep) + v(code14), 8)
btrim4c14 trim4c14 0 v = trimbit(v(sweep) + v(code14), 16)
btrim5c14 trim5c14 0 v = trimsign(v(sweep) + v(code14))
xcomparator14 vdd vss inp14 inn14 tap14 tap2 nbias trim5c14 trim4c14 trim3c14 trim2c14 trim1c14 trim0c14 strobe connect q14 slice_comparator
xload14 qb14 q14 vdd vss sg13g2_inv_1
vinp15 heldp15 0 0.837500
vinn15 heldn15 0 0.662500
rinp15 heldp15 inp15 100
rinn15 heldn15 inn15 100
chp15 inp15 vss 0.45p
chn15 inn15 vss 0.45p
vcode15 code15 0 0
btrim0c15 trim0c15 0 v = trimbit(v(sweep) + v(code15), 1)
btrim1c15 trim1c15 0 v = trimbit(v(sweep) + v(code15), 2)
btrim2c15 trim2c15 0 v = trimbit(v(sweep) + v(code15), 4)
btrim3c15 trim3c15 0 v = trimbit(v(sweep) + v(code15), 8)
btrim4c15 trim4c15 0 v = trimbit(v(sweep) + v(code15), 16)
btrim5c15 trim5c15 0 v = trimsign(v(sweep) + v(code15))
xcomparator15 vdd vss inp15 inn15 tap15 tap1 nbias trim5c15 trim4c15 trim3c15 trim2c15 trim1c15 trim0c15 strobe connect q15 slice_comparator
xload15 qb15 q15 vdd vss sg13g2_inv_1

* klu halves the run; the 1 Tohm shunt on every node keeps its operating points off the singular
* matrices that stopped two of four samples at ss_cold without it, with the same figures
.option method=gear reltol=1e-4 klu rshunt=1e12
.save v(decide_at) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd)
.save v(xcomparator1.prep) v(xcomparator1.pren) v(xcomparator2.prep) v(xcomparator2.pren) v(xcomparator3.prep) v(xcomparator3.pren) v(xcomparator4.prep) v(xcomparator4.pren) v(xcomparator5.prep) v(xcomparator5.pren) v(xcomparator6.prep) v(xcomparator6.pren) v(xcomparator7.prep) v(xcomparator7.pren) v(xcomparator8.prep) v(xcomparator8.pren) v(xcomparator9.prep) v(xcomparator9.pren) v(xcomparator10.prep) v(xcomparator10.pren) v(xcomparator11.prep) v(xcomparator11.pren) v(xcomparator12.prep) v(xcomparator12.pren) v(xcomparator13.prep) v(xcomparator13.pren) v(xcomparator14.prep) v(xcomparator14.pren) v(xcomparator15.prep) v(xcomparator15.pren)
.save v(xcomparator1.latp) v(xcomparator1.latn) v(xcomparator2.latp) v(xcomparator2.latn) v(xcomparator3.latp) v(xcomparator3.latn) v(xcomparator4.latp) v(xcomparator4.latn) v(xcomparator5.latp) v(xcomparator5.latn) v(xcomparator6.latp) v(xcomparator6.latn) v(xcomparator7.latp) v(xcomparator7.latn) v(xcomparator8.latp) v(xcomparator8.latn) v(xcomparator9.latp) v(xcomparator9.latn) v(xcomparator10.latp) v(xcomparator10.latn) v(xcomparator11.latp) v(xcomparator11.latn) v(xcomparator12.latp) v(xcomparator12.latn) v(xcomparator13.latp) v(xcomparator13.latn) v(xcomparator14.latp) v(xcomparator14.latn) v(xcomparator15.latp) v(xcomparator15.latn)
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

.control
* plain newton fails on this array after its 100 iterations, so every operating point goes
* straight to gmin stepping, which reaches the same point at half the cost
option noopiter
let half = @vdd[dc] / 2
let decide = @vdecide[dc] * 1e-9
let stop = decide + 0.05n
let threshold = vector(15) * 0.025 - 0.175
let zero = vector(15) * 0
let base = zero
let gain = zero + 1
let step_largest = 0
let reach_down = zero
let reach_up = zero

* inputs at each threshold, where the static preamps are first read
let offset = zero
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = $k - 1
  let positive = 0.75 + threshold[j] / 2
  let negative = 0.75 - threshold[j] / 2
  alter vinp$k = $&positive
  alter vinn$k = $&negative
end

* preamp gain from 1 mV at zero trim
op
let base = zero
let base[0] = v(xcomparator1.prep) - v(xcomparator1.pren)
let base[1] = v(xcomparator2.prep) - v(xcomparator2.pren)
let base[2] = v(xcomparator3.prep) - v(xcomparator3.pren)
let base[3] = v(xcomparator4.prep) - v(xcomparator4.pren)
let base[4] = v(xcomparator5.prep) - v(xcomparator5.pren)
let base[5] = v(xcomparator6.prep) - v(xcomparator6.pren)
let base[6] = v(xcomparator7.prep) - v(xcomparator7.pren)
let base[7] = v(xcomparator8.prep) - v(xcomparator8.pren)
let base[8] = v(xcomparator9.prep) - v(xcomparator9.pren)
let base[9] = v(xcomparator10.prep) - v(xcomparator10.pren)
let base[10] = v(xcomparator11.prep) - v(xcomparator11.pren)
let base[11] = v(xcomparator12.prep) - v(xcomparator12.pren)
let base[12] = v(xcomparator13.prep) - v(xcomparator13.pren)
let base[13] = v(xcomparator14.prep) - v(xcomparator14.pren)
let base[14] = v(xcomparator15.prep) - v(xcomparator15.pren)
let const.base = base
setplot const
destroy all
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = $k - 1
  let positive = 0.75 + (threshold[j] + offset[j] + 0.001) / 2
  let negative = 0.75 - (threshold[j] + offset[j] + 0.001) / 2
  alter vinp$k = $&positive
  alter vinn$k = $&negative
end
op
let moved = zero
let moved[0] = v(xcomparator1.prep) - v(xcomparator1.pren)
let moved[1] = v(xcomparator2.prep) - v(xcomparator2.pren)
let moved[2] = v(xcomparator3.prep) - v(xcomparator3.pren)
let moved[3] = v(xcomparator4.prep) - v(xcomparator4.pren)
let moved[4] = v(xcomparator5.prep) - v(xcomparator5.pren)
let moved[5] = v(xcomparator6.prep) - v(xcomparator6.pren)
let moved[6] = v(xcomparator7.prep) - v(xcomparator7.pren)
let moved[7] = v(xcomparator8.prep) - v(xcomparator8.pren)
let moved[8] = v(xcomparator9.prep) - v(xcomparator9.pren)
let moved[9] = v(xcomparator10.prep) - v(xcomparator10.pren)
let moved[10] = v(xcomparator11.prep) - v(xcomparator11.pren)
let moved[11] = v(xcomparator12.prep) - v(xcomparator12.pren)
let moved[12] = v(xcomparator13.prep) - v(xcomparator13.pren)
let moved[13] = v(xcomparator14.prep) - v(xcomparator14.pren)
let moved[14] = v(xcomparator15.prep) - v(xcomparator15.pren)
let const.gain = (moved - const.base) / 0.001
setplot const
destroy all
* each preamp's own zero at zero trim, from its output and gain at the threshold; the code
* table below is read there
let offset = -base / gain
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = $k - 1
  let positive = 0.75 + (threshold[j] + offset[j]) / 2
  let negative = 0.75 - (threshold[j] + offset[j]) / 2
  alter vinp$k = $&positive
  alter vinn$k = $&negative
end
op
let base = zero
let base[0] = v(xcomparator1.prep) - v(xcomparator1.pren)
let base[1] = v(xcomparator2.prep) - v(xcomparator2.pren)
let base[2] = v(xcomparator3.prep) - v(xcomparator3.pren)
let base[3] = v(xcomparator4.prep) - v(xcomparator4.pren)
let base[4] = v(xcomparator5.prep) - v(xcomparator5.pren)
let base[5] = v(xcomparator6.prep) - v(xcomparator6.pren)
let base[6] = v(xcomparator7.prep) - v(xcomparator7.pren)
let base[7] = v(xcomparator8.prep) - v(xcomparator8.pren)
let base[8] = v(xcomparator9.prep) - v(xcomparator9.pren)
let base[9] = v(xcomparator10.prep) - v(xcomparator10.pren)
let base[10] = v(xcomparator11.prep) - v(xcomparator11.pren)
let base[11] = v(xcomparator12.prep) - v(xcomparator12.pren)
let base[12] = v(xcomparator13.prep) - v(xcomparator13.pren)
let base[13] = v(xcomparator14.prep) - v(xcomparator14.pren)
let base[14] = v(xcomparator15.prep) - v(xcomparator15.pren)
let const.base = base
setplot const
destroy all

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = $k - 1
  let positive = 0.75 + (threshold[j] + offset[j]) / 2
  let negative = 0.75 - (threshold[j] + offset[j]) / 2
  alter vinp$k = $&positive
  alter vinn$k = $&negative
end

* threshold shift of every code, from -31 to +31, same code on all 15, read at whole codes; the
* tables are made here first, because a vector of another plot can be set but not created
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let shift$k = vector(125)
end
dc vsweep -31 31 0.5
let out1 = v(xcomparator1.prep) - v(xcomparator1.pren)
let out2 = v(xcomparator2.prep) - v(xcomparator2.pren)
let out3 = v(xcomparator3.prep) - v(xcomparator3.pren)
let out4 = v(xcomparator4.prep) - v(xcomparator4.pren)
let out5 = v(xcomparator5.prep) - v(xcomparator5.pren)
let out6 = v(xcomparator6.prep) - v(xcomparator6.pren)
let out7 = v(xcomparator7.prep) - v(xcomparator7.pren)
let out8 = v(xcomparator8.prep) - v(xcomparator8.pren)
let out9 = v(xcomparator9.prep) - v(xcomparator9.pren)
let out10 = v(xcomparator10.prep) - v(xcomparator10.pren)
let out11 = v(xcomparator11.prep) - v(xcomparator11.pren)
let out12 = v(xcomparator12.prep) - v(xcomparator12.pren)
let out13 = v(xcomparator13.prep) - v(xcomparator13.pren)
let out14 = v(xcomparator14.prep) - v(xcomparator14.pren)
let out15 = v(xcomparator15.prep) - v(xcomparator15.pren)
* odd points are half codes, there only for the sweep to follow
let whole = 1 - (vector(123) - 2 * floor(vector(123) / 2))
let largest_each = zero
let down_each = zero
let up_each = zero
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = $k - 1
  let trip = -(out$k - const.base[j]) / const.gain[j]
  let largest_each[j] = vecmax(whole * abs(trip[2,124] - trip[0,122]))
  let down_each[j] = -trip[0]
  let up_each[j] = trip[124]
  let const.shift$k = trip - trip[62]
end
let const.step_largest = vecmax(largest_each)
let const.reach_down = down_each
let const.reach_up = up_each
setplot const
destroy all

* thresholds at code 0 from each comparator's own decisions, for the model only; the decision is the
* sign across the latch outputs, because at the slow corners a late decision near the threshold
* still leaves the SR latch at its previous state when Q is read
let before = zero
if @vmodel[dc] gt 0.5
  let low = offset - 0.008
  let high = offset + 0.008
  let step = 0
  while step lt 5
    let middle = (low + high) / 2
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let j = $k - 1
      let positive = 0.75 + (threshold[j] + middle[j]) / 2
      let negative = 0.75 - (threshold[j] + middle[j]) / 2
      alter vinp$k = $&positive
      alter vinn$k = $&negative
    end
    tran 20p $&stop
    let decide_now = const.decide
    let decision = zero
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let j = $k - 1
      meas tran plus find v(xcomparator{$k}.latp) at=$&decide_now
      meas tran minus find v(xcomparator{$k}.latn) at=$&decide_now
      let decision[j] = plus - minus
    end
    let up = decision gt 0
    let const.high = up * const.middle + (1 - up) * const.high
    let const.low = up * const.low + (1 - up) * const.middle
    setplot const
    destroy all
    let step = step + 1
  end
  let before = (low + high) / 2
end

* codes by successive approximation on code + 32, every comparator from its own decisions;
* the input sits half a mean step above the threshold, so the code whose threshold lies just
* below it leaves at most half a step either side
let mean_step = (reach_up + reach_down) / 62
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = $k - 1
  let positive = 0.75 + (threshold[j] + mean_step[j] / 2) / 2
  let negative = 0.75 - (threshold[j] + mean_step[j] / 2) / 2
  alter vinp$k = $&positive
  alter vinn$k = $&negative
end
let chosen = zero
let weight = 32
while weight ge 1
  let trial = chosen + weight - 32
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let j = $k - 1
    let code = trial[j]
    alter vcode$k = $&code
  end
  tran 20p $&stop
  let decide_now = const.decide
  let decision = zero
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let j = $k - 1
    meas tran found find v(q$k) at=$&decide_now
    let decision[j] = found
  end
  let up = decision gt const.half
  let const.chosen = const.chosen + up * const.weight
  setplot const
  destroy all
  let weight = weight / 2
end
let best_code = chosen - 32
let best_code = best_code + (best_code lt -31)

* residual at the chosen codes, by bisection; the model takes the code-0 thresholds and the table
* instead, so its runs skip it
let residual = zero
if @vmodel[dc] lt 0.5
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let j = $k - 1
    let code = best_code[j]
    alter vcode$k = $&code
  end
  let low = zero - 0.004
  let high = zero + 0.004
  let step = 0
  while step lt 6
    let middle = (low + high) / 2
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let j = $k - 1
      let positive = 0.75 + (threshold[j] + middle[j]) / 2
      let negative = 0.75 - (threshold[j] + middle[j]) / 2
      alter vinp$k = $&positive
      alter vinn$k = $&negative
    end
    tran 20p $&stop
    let decide_now = const.decide
    let decision = zero
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let j = $k - 1
      meas tran found find v(q$k) at=$&decide_now
      let decision[j] = found
    end
    let up = decision gt const.half
    let const.high = up * const.middle + (1 - up) * const.high
    let const.low = up * const.low + (1 - up) * const.middle
    setplot const
    destroy all
    let step = step + 1
  end
  let residual = (low + high) / 2
end

let preamp_zero_mv = 1e3 * offset
let code_chosen = best_code
let residual_each_mv = 1e3 * residual
print preamp_zero_mv code_chosen residual_each_mv
let residual_mv = 1e3 * vecmax(abs(residual))
let step_mv = 1e3 * step_largest
let range_mv = 1e3 * vecmin(reach_up)
if vecmin(reach_down) lt vecmin(reach_up)
  let range_mv = 1e3 * vecmin(reach_down)
end
print residual_mv step_mv range_mv

* results for the model: thresholds at code 0, chosen codes, residuals and the static shift table
if @vmodel[dc] gt 0.5
  echo > trim_results.txt
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let j = $k - 1
    let value = 1e3 * (threshold[j] + before[j])
    let code = best_code[j]
    echo threshold_mv $k $&value >> trim_results.txt
    echo trim_code $k $&code >> trim_results.txt
    let table = shift$k
    let index = 0
    while index lt 63
      let code = index - 31
      let value = 1e3 * table[2 * index]
      echo trim_shift_mv $k $&code $&value >> trim_results.txt
      let index = index + 1
    end
  end
end
.endc
.end
