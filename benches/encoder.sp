encoder behind clock_phases, T lines from SR latches set by latch-like drivers, clean and bubbled codes

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* PD high until 1.5 ns and again from 60.5 ns
vpd pd_source 0 pwl(0 {vdd} 1.475n {vdd} 1.525n 0 60.475n 0 60.525n {vdd})
rpd pd_source pd 1k
cpd pd 0 20f
xpdn pd_n pd bench 0 sg13g2_inv_1

* CK as at the top, rising at about 2n ns, with the sampler's clock pins
vclock clock_source 0 pulse(0 {vdd} 1.96n 50p 50p 0.95n 2n)
xgate clock_n clock_source pd_n bench 0 sg13g2_nand2_1
xck ck clock_n bench 0 sg13g2_inv_4
cck ck 0 15f
csampler ck 0 56f

* FIRE from a flip-flop on CK like the sampler's; sample n is taken in tick n
vpattern pattern 0 pwl(0 0 1.275n 0 1.325n {vdd} 9.275n {vdd} 9.325n 0 11.275n 0 11.325n {vdd}
+ 19.275n {vdd} 19.325n 0 21.275n 0 21.325n {vdd} 37.275n {vdd} 37.325n 0 39.275n 0 39.325n {vdd})
xfire fire fire_n ck pattern pd_n bench 0 sg13g2_dfrbp_1
cfire fire 0 10f

xphases vdd 0 ck fire pd sample strobe connect capture clock_phases
cstrobe strobe 0 180f
cconnect connect 0 180f
csample sample 0 40f
ccapture capture 0 15f

* comparator latches: the outputs rest low and one rises a latch delay after STROBE, until STROBE falls
* the delay is a kit chain, about 0.5 ns from STROBE to T at tt (a 1 mV input), or left out (fast), per sample
vfast fast 0 pwl(0 0 8.025n 0 8.075n {vdd} 10.025n {vdd} 10.075n 0 18.025n 0 18.075n {vdd} 20.025n
+ {vdd} 20.075n 0 26.025n 0 26.075n {vdd} 28.025n {vdd} 28.075n 0 34.025n 0 34.075n {vdd} 36.025n
+ {vdd} 36.075n 0 44.025n 0 44.075n {vdd} 46.025n {vdd} 46.075n 0 48.025n 0 48.075n {vdd} 50.025n
+ {vdd} 50.075n 0 54.025n 0 54.075n {vdd} 56.025n {vdd} 56.075n 0)
xchain strobe_delayed strobe bench 0 sg13g2_dlygate4sd1_1
xwindow decide_n strobe_delayed fast strobe bench 0 sg13g2_o21ai_1
xdecide decide decide_n bench 0 sg13g2_inv_8

* decision of comparator k for sample n, set 50 ps after the rising edge that strobes it
vd1 d1 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 48.025n {vdd} 48.075n 0 50.025n 0 50.075n {vdd})
vd2 d2 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 18.025n {vdd} 18.075n 0 20.025n 0 20.075n {vdd} 50.025n {vdd}
+ 50.075n 0 52.025n 0 52.075n {vdd})
vd3 d3 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 18.025n {vdd} 18.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 26.025n 0 26.075n {vdd} 48.025n {vdd} 48.075n 0 50.025n 0 50.075n {vdd})
vd4 d4 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 18.025n {vdd} 18.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 26.025n 0 26.075n {vdd} 28.025n {vdd} 28.075n 0 30.025n 0 30.075n {vdd} 48.025n {vdd}
+ 48.075n 0 52.025n 0 52.075n {vdd})
vd5 d5 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 18.025n {vdd} 18.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 26.025n 0 26.075n {vdd} 28.025n {vdd} 28.075n 0 30.025n 0 30.075n {vdd} 32.025n {vdd}
+ 32.075n 0 34.025n 0 34.075n {vdd} 48.025n {vdd} 48.075n 0 52.025n 0 52.075n {vdd})
vd6 d6 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 18.025n {vdd} 18.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 26.025n 0 26.075n {vdd} 28.025n {vdd} 28.075n 0 30.025n 0 30.075n {vdd} 32.025n {vdd}
+ 32.075n 0 34.025n 0 34.075n {vdd} 36.025n {vdd} 36.075n 0 38.025n 0 38.075n {vdd} 48.025n {vdd}
+ 48.075n 0 52.025n 0 52.075n {vdd})
vd7 d7 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 18.025n {vdd} 18.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 26.025n 0 26.075n {vdd} 28.025n {vdd} 28.075n 0 30.025n 0 30.075n {vdd} 32.025n {vdd}
+ 32.075n 0 34.025n 0 34.075n {vdd} 36.025n {vdd} 36.075n 0 38.025n 0 38.075n {vdd} 42.025n {vdd}
+ 42.075n 0 44.025n 0 44.075n {vdd} 48.025n {vdd} 48.075n 0 52.025n 0 52.075n {vdd})
vd8 d8 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 16.025n {vdd} 16.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 26.025n 0 26.075n {vdd} 28.025n {vdd} 28.075n 0 30.025n 0 30.075n {vdd} 32.025n {vdd}
+ 32.075n 0 34.025n 0 34.075n {vdd} 36.025n {vdd} 36.075n 0 38.025n 0 38.075n {vdd} 42.025n {vdd}
+ 42.075n 0 44.025n 0 44.075n {vdd} 46.025n {vdd} 46.075n 0 52.025n 0 52.075n {vdd})
vd9 d9 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 14.025n {vdd} 14.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 26.025n 0 26.075n {vdd} 28.025n {vdd} 28.075n 0 30.025n 0 30.075n {vdd} 32.025n {vdd}
+ 32.075n 0 34.025n 0 34.075n {vdd} 36.025n {vdd} 36.075n 0 38.025n 0 38.075n {vdd} 42.025n {vdd}
+ 42.075n 0 44.025n 0 44.075n {vdd} 48.025n {vdd} 48.075n 0 52.025n 0 52.075n {vdd} 56.025n {vdd}
+ 56.075n 0)
vd10 d10 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 14.025n {vdd} 14.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 26.025n 0 26.075n {vdd} 28.025n {vdd} 28.075n 0 30.025n 0 30.075n {vdd} 32.025n {vdd}
+ 32.075n 0 34.025n 0 34.075n {vdd} 36.025n {vdd} 36.075n 0 38.025n 0 38.075n {vdd} 42.025n {vdd}
+ 42.075n 0 52.025n 0 52.075n {vdd})
vd11 d11 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 14.025n {vdd} 14.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 26.025n 0 26.075n {vdd} 28.025n {vdd} 28.075n 0 30.025n 0 30.075n {vdd} 32.025n {vdd}
+ 32.075n 0 34.025n 0 34.075n {vdd} 36.025n {vdd} 36.075n 0 40.025n 0 40.075n {vdd} 42.025n {vdd}
+ 42.075n 0 52.025n 0 52.075n {vdd} 56.025n {vdd} 56.075n 0)
vd12 d12 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 14.025n {vdd} 14.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 26.025n 0 26.075n {vdd} 28.025n {vdd} 28.075n 0 30.025n 0 30.075n {vdd} 32.025n {vdd}
+ 32.075n 0 40.025n 0 40.075n {vdd} 42.025n {vdd} 42.075n 0 52.025n 0 52.075n {vdd} 56.025n {vdd}
+ 56.075n 0)
vd13 d13 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 14.025n {vdd} 14.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 26.025n 0 26.075n {vdd} 28.025n {vdd} 28.075n 0 40.025n 0 40.075n {vdd} 42.025n {vdd}
+ 42.075n 0 52.025n 0 52.075n {vdd} 54.025n {vdd} 54.075n 0)
vd14 d14 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 14.025n {vdd} 14.075n 0 20.025n 0 20.075n {vdd} 24.025n {vdd}
+ 24.075n 0 40.025n 0 40.075n {vdd} 42.025n {vdd} 42.075n 0 54.025n 0 54.075n {vdd} 56.025n {vdd}
+ 56.075n 0)
vd15 d15 0 pwl(0 0 4.025n 0 4.075n {vdd} 6.025n {vdd} 6.075n 0 8.025n 0 8.075n {vdd} 10.025n {vdd}
+ 10.075n 0 12.025n 0 12.075n {vdd} 14.025n {vdd} 14.075n 0 22.025n 0 22.075n {vdd} 24.025n {vdd}
+ 24.075n 0 40.025n 0 40.075n {vdd} 42.025n {vdd} 42.075n 0 52.025n 0 52.075n {vdd} 54.025n {vdd}
+ 54.075n 0)

.subckt comparator_model d decide t vdd vss bench
xset set decide d bench vss sg13g2_and2_1
xreset reset d decide bench vss sg13g2_nor2b_1
xsr vdd vss set reset t slice_sr_latch
cwire t vss 5f
.ends
xc1 d1 decide t1 vdd 0 bench comparator_model
xc2 d2 decide t2 vdd 0 bench comparator_model
xc3 d3 decide t3 vdd 0 bench comparator_model
xc4 d4 decide t4 vdd 0 bench comparator_model
xc5 d5 decide t5 vdd 0 bench comparator_model
xc6 d6 decide t6 vdd 0 bench comparator_model
xc7 d7 decide t7 vdd 0 bench comparator_model
xc8 d8 decide t8 vdd 0 bench comparator_model
xc9 d9 decide t9 vdd 0 bench comparator_model
xc10 d10 decide t10 vdd 0 bench comparator_model
xc11 d11 decide t11 vdd 0 bench comparator_model
xc12 d12 decide t12 vdd 0 bench comparator_model
xc13 d13 decide t13 vdd 0 bench comparator_model
xc14 d14 decide t14 vdd 0 bench comparator_model
xc15 d15 decide t15 vdd 0 bench comparator_model

* SR latches start reset: a NOR pair left by the operating point can sit metastable
.ic v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0 v(t8)=0
+ v(t9)=0 v(t10)=0 v(t11)=0 v(t12)=0 v(t13)=0 v(t14)=0 v(t15)=0

xdut vdd 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fire capture pd
+ code3 code2 code1 code0 valid encoder

* next stage: a kit inverter on each output, about twice a flip-flop's D pin
xload3 l3 code3 bench 0 sg13g2_inv_1
xload2 l2 code2 bench 0 sg13g2_inv_1
xload1 l1 code1 bench 0 sg13g2_inv_1
xload0 l0 code0 bench 0 sg13g2_inv_1
xloadv lv valid bench 0 sg13g2_inv_1

.control
save v(vdd) v(ck) v(strobe) v(capture) v(t15) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(xdut.code3_d) v(xdut.code2_d) v(xdut.code1_d) v(xdut.code0_d)
tran 50p 62n
set wr_singlescale
set wr_vecnames
wrdata encoder_timing.txt v(capture) v(xdut.code3_d) v(xdut.code2_d) v(xdut.code1_d) v(xdut.code0_d)
let supply = v(vdd)[0]
let half = supply / 2
meas tran first_edge when v(ck)=$&half rise=1
let offset = first_edge - 2n

* stated codes: clean 15 0 15 0 8 7 1 14 2 13 3 12 4 11 5 10 6 9, then bubbles
* T1..T7 and T9 give 7, T2 alone 0, T1 and T3 1, T1..T13 and T15 13, T1..T12 and T14 12, T1..T8 and T10 8
compose fired values 1 1 1 1 0 1 1 1 1 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1
compose expected values 15 0 15 0 0 8 7 1 14 14 2 13 3 12 4 11 5 10 10 6 9 7 0 1 13 12 8
let encoder_errors = 0
let valid_errors = 0

* sample n is loaded at the rising edge of tick n + 2 and read 1.5 ns later
let n = 1
while n <= 27
  let t_read = 2n * n + 5.5n + offset
  meas tran b3 find v(code3) at=$&t_read
  meas tran b2 find v(code2) at=$&t_read
  meas tran b1 find v(code1) at=$&t_read
  meas tran b0 find v(code0) at=$&t_read
  meas tran bv find v(valid) at=$&t_read
  let code = 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
  let stated = expected[n - 1]
  if code ne stated
    let encoder_errors = encoder_errors + 1
    echo "sample $&n: code $&code, stated $&stated"
  end
  if (bv gt half) ne fired[n - 1]
    let encoder_errors = encoder_errors + 1
    let valid_errors = valid_errors + 1
    echo "sample $&n: VALID wrong"
  end
  let n = n + 1
end

* cleared by PD
meas tran p3 max v(code3) from=61.5n to=62n
meas tran p2 max v(code2) from=61.5n to=62n
meas tran p1 max v(code1) from=61.5n to=62n
meas tran p0 max v(code0) from=61.5n to=62n
meas tran pv max v(valid) from=61.5n to=62n
let pd_errors = (p3 gt half) + (p2 gt half) + (p1 gt half) + (p0 gt half) + (pv gt half)

* latch models: T15 falls for sample 2 (slow), strobed in tick 3, and rises for sample 3 (fast)
let t_strobe = offset + 5.5n
meas tran latch_model trig v(strobe) val=$&half rise=1 td=$&t_strobe targ v(t15) val=$&half fall=1 td=$&t_strobe
let latch_model_ns = latch_model * 1e9
let t_fast = offset + 7.5n
meas tran latch_fast trig v(strobe) val=$&half rise=1 td=$&t_fast targ v(t15) val=$&half rise=1 td=$&t_fast
let latch_fast_ns = latch_fast * 1e9

echo "encoder_errors = $&encoder_errors"
echo "valid_errors = $&valid_errors"
echo "pd_errors = $&pd_errors"
echo "latch_model_ns = $&latch_model_ns"
echo "latch_fast_ns = $&latch_fast_ns"
.endc
.end
