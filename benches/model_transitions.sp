* transition levels through the track-and-hold and comparator array, every tick fired; the model
* bench puts the title, the corner's header, the cells, the trim pins and the window centres ahead
.param per=2n
.param tedge=50p
.param tstep=0.5n
.param fullscale=187.5m
.param first={5*per}

* the 1 Tohm shunt on every node lets the operating point past the isolated well's diode at ff_cold
.option klu method=trap reltol=1e-3 rshunt=1e12

* supplies, the drivers on their own
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vpd pd 0 0

* references through 20 ohm, ladder and bias from 50 uA
vrefp refp_src 0 0.85
vrefn refn_src 0 0.65
rrefp refp_src refp 20
rrefn refn_src refn 20
xladder vdd 0 refp refn pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder
ibias vdrv ibias 50u
rbias vdrv ibias 1meg
xbias vdd 0 ibias pd nbias bias

* CK as at the top, through the PD gate and an inv_4, with the sampler's clock pins as load
vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {per/2-tedge} {per})
xclkdrv clk clk_src vdrv 0 sg13g2_buf_4
xpdn pd_n pd vdd 0 sg13g2_inv_1
xgate clk_n clk pd_n vdd 0 sg13g2_nand2_1
xck ck clk_n vdd 0 sg13g2_inv_4
cck ck 0 15f
csampler ck 0 56f

* FIRE from a flip-flop on CK, high from the first tick on
xfire fire fire_n ck vdd pd_n vdd 0 sg13g2_dfrbp_1
cfire fire 0 10f
xphases vdd 0 ck fire pd sample strobe connect capture clock_phases
csample sample 0 10f

* input: two full-scale periods for the track-and-hold's gain and offset, an idle one at the negative
* end, then rounds of fifteen periods, each at one comparator's window centre, going up through the
* comparators and then down, with one extra period at the turn; each sample then lies within 25 mV of
* the one before, where a full-scale step would leave the preamp of comparator 1 still recovering at
* ss_cold, and each comparator is reached from below and from above in turn; each step lands tstep
* after the rising edge, between two sampling instants at every corner
vends ends 0 pwl(0 0 {2*per+tstep} 0 {2*per+tstep+tedge} {fullscale} {3*per+tstep} {fullscale}
+ {3*per+tstep+tedge} {-fullscale} {first+tstep} {-fullscale} {first+tstep+tedge} 0)
.func up(k) {first + tstep + (k - 1) * per}
.func down(k) {first + tstep + (31 - k) * per}
vup1 up1 0 pulse(0 1 {up(1)} {tedge} {tedge} {per-tedge} {32*per})
vdown1 down1 0 pulse(0 1 {down(1)} {tedge} {tedge} {2*per-tedge} {32*per})
vup2 up2 0 pulse(0 1 {up(2)} {tedge} {tedge} {per-tedge} {32*per})
vdown2 down2 0 pulse(0 1 {down(2)} {tedge} {tedge} {per-tedge} {32*per})
vup3 up3 0 pulse(0 1 {up(3)} {tedge} {tedge} {per-tedge} {32*per})
vdown3 down3 0 pulse(0 1 {down(3)} {tedge} {tedge} {per-tedge} {32*per})
vup4 up4 0 pulse(0 1 {up(4)} {tedge} {tedge} {per-tedge} {32*per})
vdown4 down4 0 pulse(0 1 {down(4)} {tedge} {tedge} {per-tedge} {32*per})
vup5 up5 0 pulse(0 1 {up(5)} {tedge} {tedge} {per-tedge} {32*per})
vdown5 down5 0 pulse(0 1 {down(5)} {tedge} {tedge} {per-tedge} {32*per})
vup6 up6 0 pulse(0 1 {up(6)} {tedge} {tedge} {per-tedge} {32*per})
vdown6 down6 0 pulse(0 1 {down(6)} {tedge} {tedge} {per-tedge} {32*per})
vup7 up7 0 pulse(0 1 {up(7)} {tedge} {tedge} {per-tedge} {32*per})
vdown7 down7 0 pulse(0 1 {down(7)} {tedge} {tedge} {per-tedge} {32*per})
vup8 up8 0 pulse(0 1 {up(8)} {tedge} {tedge} {per-tedge} {32*per})
vdown8 down8 0 pulse(0 1 {down(8)} {tedge} {tedge} {per-tedge} {32*per})
vup9 up9 0 pulse(0 1 {up(9)} {tedge} {tedge} {per-tedge} {32*per})
vdown9 down9 0 pulse(0 1 {down(9)} {tedge} {tedge} {per-tedge} {32*per})
vup10 up10 0 pulse(0 1 {up(10)} {tedge} {tedge} {per-tedge} {32*per})
vdown10 down10 0 pulse(0 1 {down(10)} {tedge} {tedge} {per-tedge} {32*per})
vup11 up11 0 pulse(0 1 {up(11)} {tedge} {tedge} {per-tedge} {32*per})
vdown11 down11 0 pulse(0 1 {down(11)} {tedge} {tedge} {per-tedge} {32*per})
vup12 up12 0 pulse(0 1 {up(12)} {tedge} {tedge} {per-tedge} {32*per})
vdown12 down12 0 pulse(0 1 {down(12)} {tedge} {tedge} {per-tedge} {32*per})
vup13 up13 0 pulse(0 1 {up(13)} {tedge} {tedge} {per-tedge} {32*per})
vdown13 down13 0 pulse(0 1 {down(13)} {tedge} {tedge} {per-tedge} {32*per})
vup14 up14 0 pulse(0 1 {up(14)} {tedge} {tedge} {per-tedge} {32*per})
vdown14 down14 0 pulse(0 1 {down(14)} {tedge} {tedge} {per-tedge} {32*per})
vup15 up15 0 pulse(0 1 {up(15)} {tedge} {tedge} {2*per-tedge} {32*per})
vdown15 down15 0 pulse(0 1 {down(15)} {tedge} {tedge} {per-tedge} {32*per})

* trimmed thresholds of the array at first, then the bisection's steps
vmid1 mid1 0 {threshold1}
vmid2 mid2 0 {threshold2}
vmid3 mid3 0 {threshold3}
vmid4 mid4 0 {threshold4}
vmid5 mid5 0 {threshold5}
vmid6 mid6 0 {threshold6}
vmid7 mid7 0 {threshold7}
vmid8 mid8 0 {threshold8}
vmid9 mid9 0 {threshold9}
vmid10 mid10 0 {threshold10}
vmid11 mid11 0 {threshold11}
vmid12 mid12 0 {threshold12}
vmid13 mid13 0 {threshold13}
vmid14 mid14 0 {threshold14}
vmid15 mid15 0 {threshold15}
bvin vin 0 v = v(ends) + v(mid1)*(v(up1)+v(down1)) + v(mid2)*(v(up2)+v(down2)) + v(mid3)*(v(up3)+v(down3))
+ + v(mid4)*(v(up4)+v(down4)) + v(mid5)*(v(up5)+v(down5)) + v(mid6)*(v(up6)+v(down6)) + v(mid7)*(v(up7)+v(down7))
+ + v(mid8)*(v(up8)+v(down8)) + v(mid9)*(v(up9)+v(down9)) + v(mid10)*(v(up10)+v(down10)) + v(mid11)*(v(up11)+v(down11))
+ + v(mid12)*(v(up12)+v(down12)) + v(mid13)*(v(up13)+v(down13)) + v(mid14)*(v(up14)+v(down14)) + v(mid15)*(v(up15)+v(down15))

* input through 100 ohm a side at 0.75 V common mode
binp inp_src 0 v = 0.75 + v(vin)/2
binn inn_src 0 v = 0.75 - v(vin)/2
rinp inp_src inp 100
rinn inn_src inn 100
cwinp inp 0 10f
cwinn inn 0 10f

xth vdd 0 inp inn holdp holdn sample pd track_hold
xarray vdd 0 holdp holdn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ nbias strobe connect t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim4_5 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 trim6_5 trim6_4 trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_5 trim7_4 trim7_3 trim7_2 trim7_1 trim7_0 trim8_5 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ trim9_5 trim9_4 trim9_3 trim9_2 trim9_1 trim9_0 trim10_5 trim10_4 trim10_3 trim10_2 trim10_1 trim10_0
+ trim11_5 trim11_4 trim11_3 trim11_2 trim11_1 trim11_0 trim12_5 trim12_4 trim12_3 trim12_2 trim12_1 trim12_0
+ trim13_5 trim13_4 trim13_3 trim13_2 trim13_1 trim13_0 trim14_5 trim14_4 trim14_3 trim14_2 trim14_1 trim14_0
+ trim15_5 trim15_4 trim15_3 trim15_2 trim15_1 trim15_0
+ comparator_array

* thermometer lines to the encoder's gates, with their wire
.subckt encoder_input in vdd vss
x1 out in vdd vss sg13g2_inv_1
cwire in vss 5f
.ends
xload1 t1 vdd 0 encoder_input
xload2 t2 vdd 0 encoder_input
xload3 t3 vdd 0 encoder_input
xload4 t4 vdd 0 encoder_input
xload5 t5 vdd 0 encoder_input
xload6 t6 vdd 0 encoder_input
xload7 t7 vdd 0 encoder_input
xload8 t8 vdd 0 encoder_input
xload9 t9 vdd 0 encoder_input
xload10 t10 vdd 0 encoder_input
xload11 t11 vdd 0 encoder_input
xload12 t12 vdd 0 encoder_input
xload13 t13 vdd 0 encoder_input
xload14 t14 vdd 0 encoder_input
xload15 t15 vdd 0 encoder_input

.control
save v(holdp) v(holdn) v(vin) v(connect) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

* held differential after each full-scale sample where CONNECT falls, as the latches take it, read
* in the idle period before the first bisection step lands
let read_at = 10.3e-9
stop when time > $&read_at
tran 25p 107n 0 100p
let half = @vdd[dc] / 2
meas tran up_p find v(holdp) when v(connect)=$&half fall=1 td=6n
meas tran up_n find v(holdn) when v(connect)=$&half fall=1 td=6n
meas tran down_p find v(holdp) when v(connect)=$&half fall=1 td=8n
meas tran down_n find v(holdn) when v(connect)=$&half fall=1 td=8n
let held_up = up_p - up_n
let held_down = down_p - down_n
let gain = (held_up - held_down) / (2 * 0.1875)
let offset = (held_up + held_down) / 2

* windows around the levels that the model predicts from the array's trimmed thresholds
let per = 2e-9
let threshold = vector(15) * 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = $k - 1
  let threshold[j] = @vmid$k[dc]
end
let centre = (threshold - offset) / gain
let window = 6.5e-3
let low = centre - window
let high = centre + window
let middle = centre
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = $k - 1
  let value = middle[j]
  alter vmid$k = $&value
end

* the decision of period n stands on the T lines from STROBE in period n + 1 until the SR latches
* change after the next STROBE; CK trails the CLK pin by 0.2 to 0.4 ns, and at ss_cold the T lines
* settle only about 1.9 ns after the edge that starts period n + 1, so they are read 0.3 ns into period n + 2
let periods = 47
let n = 5
let read_at = (n + 2) * per + 0.3e-9
delete all
stop when time > $&read_at
resume
while n lt periods + 5
  let position = n - 5 - 32 * floor((n - 5) / 32)
  let j = position
  if position gt 15
    let j = 30 - position
  end
  let last = length(time) - 1
  let decision = vector(15) * 0
  let decision[0] = v(t1)[last]
  let decision[1] = v(t2)[last]
  let decision[2] = v(t3)[last]
  let decision[3] = v(t4)[last]
  let decision[4] = v(t5)[last]
  let decision[5] = v(t6)[last]
  let decision[6] = v(t7)[last]
  let decision[7] = v(t8)[last]
  let decision[8] = v(t9)[last]
  let decision[9] = v(t10)[last]
  let decision[10] = v(t11)[last]
  let decision[11] = v(t12)[last]
  let decision[12] = v(t13)[last]
  let decision[13] = v(t14)[last]
  let decision[14] = v(t15)[last]
  if (position ne 15) and (position ne 31)
    if decision[j] gt half
      let high[j] = middle[j]
    else
      let low[j] = middle[j]
    end
    let middle[j] = (low[j] + high[j]) / 2
    let k = j + 1
    let value = middle[j]
    alter vmid$&k = $&value
  end
  let n = n + 1
  let read_at = (n + 2) * per + 0.3e-9
  delete all
  if n lt periods + 5
    stop when time > $&read_at
  end
  resume
end

* each level reads at the end of its last bracket farther from the model's level, so the difference is
* never understated; a bracket at its window's edge reads as that edge, past the limit of 6.25 mV
let gain_value = gain
let offset_mv = 1e3 * offset
echo gain $&gain_value
echo offset_mv $&offset_mv
let below = abs(low - centre + window) lt 1e-9
let above = abs(high - centre - window) lt 1e-9
let upper = (high - centre) gt (centre - low)
let level = 1e3 * (upper * high + (1 - upper) * low)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let j = $k - 1
  let value = level[j]
  let touched = below[j] + above[j]
  echo level $k $&value $&touched
end
.endc
.end
