encoder with its flip-flop loads, 16 clean codes and bubble cases

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* CAPTURE from 50 ps edges through a kit buffer, falling at 2k+1 ns
vcapture capture_source 0 pulse(0 {vdd} 1.96n 50p 50p 0.95n 2n)
xcapture capture capture_source bench 0 sg13g2_buf_2

* PD clears the flip-flops until 1.5 ns and again from 55.2 ns
vpd pd_source 0 pwl(0 {vdd} 1.475n {vdd} 1.525n 0 55.175n 0 55.225n {vdd})
rpd pd_source pd 1k

* thermometer vectors n = 1..25 change at 2n+1.6 ns, codes
* 0 1 2 ... 15, then bubble cases with codes 7 0 1 5 9 12 13 14 0:
* T1..T7 high with T9 high, T2 alone, T1 and T3, T1..T5 and T7, T1..T9 and T11,
* T1..T12 and T14, T1..T13 and T15, T1..T14, all low
vt1 t1_source 0 pwl(0 0 5.575n 0 5.625n {vdd} 37.575n {vdd} 37.625n 0 39.575n 0 39.625n {vdd} 51.575n {vdd} 51.625n 0)
rt1 t1_source t1 1k
vt2 t2_source 0 pwl(0 0 7.575n 0 7.625n {vdd} 39.575n {vdd} 39.625n 0 41.575n 0 41.625n {vdd} 51.575n {vdd} 51.625n 0)
rt2 t2_source t2 1k
vt3 t3_source 0 pwl(0 0 9.575n 0 9.625n {vdd} 37.575n {vdd} 37.625n 0 39.575n 0 39.625n {vdd} 51.575n {vdd} 51.625n 0)
rt3 t3_source t3 1k
vt4 t4_source 0 pwl(0 0 11.575n 0 11.625n {vdd} 37.575n {vdd} 37.625n 0 41.575n 0 41.625n {vdd} 51.575n {vdd} 51.625n 0)
rt4 t4_source t4 1k
vt5 t5_source 0 pwl(0 0 13.575n 0 13.625n {vdd} 37.575n {vdd} 37.625n 0 41.575n 0 41.625n {vdd} 51.575n {vdd} 51.625n 0)
rt5 t5_source t5 1k
vt6 t6_source 0 pwl(0 0 15.575n 0 15.625n {vdd} 37.575n {vdd} 37.625n 0 43.575n 0 43.625n {vdd} 51.575n {vdd} 51.625n 0)
rt6 t6_source t6 1k
vt7 t7_source 0 pwl(0 0 17.575n 0 17.625n {vdd} 37.575n {vdd} 37.625n 0 41.575n 0 41.625n {vdd} 51.575n {vdd} 51.625n 0)
rt7 t7_source t7 1k
vt8 t8_source 0 pwl(0 0 19.575n 0 19.625n {vdd} 35.575n {vdd} 35.625n 0 43.575n 0 43.625n {vdd} 51.575n {vdd} 51.625n 0)
rt8 t8_source t8 1k
vt9 t9_source 0 pwl(0 0 21.575n 0 21.625n {vdd} 37.575n {vdd} 37.625n 0 43.575n 0 43.625n {vdd} 51.575n {vdd} 51.625n 0)
rt9 t9_source t9 1k
vt10 t10_source 0 pwl(0 0 23.575n 0 23.625n {vdd} 35.575n {vdd} 35.625n 0 45.575n 0 45.625n {vdd} 51.575n {vdd} 51.625n 0)
rt10 t10_source t10 1k
vt11 t11_source 0 pwl(0 0 25.575n 0 25.625n {vdd} 35.575n {vdd} 35.625n 0 43.575n 0 43.625n {vdd} 51.575n {vdd} 51.625n 0)
rt11 t11_source t11 1k
vt12 t12_source 0 pwl(0 0 27.575n 0 27.625n {vdd} 35.575n {vdd} 35.625n 0 45.575n 0 45.625n {vdd} 51.575n {vdd} 51.625n 0)
rt12 t12_source t12 1k
vt13 t13_source 0 pwl(0 0 29.575n 0 29.625n {vdd} 35.575n {vdd} 35.625n 0 47.575n 0 47.625n {vdd} 51.575n {vdd} 51.625n 0)
rt13 t13_source t13 1k
vt14 t14_source 0 pwl(0 0 31.575n 0 31.625n {vdd} 35.575n {vdd} 35.625n 0 45.575n 0 45.625n {vdd} 47.575n {vdd} 47.625n 0 49.575n 0 49.625n {vdd} 51.575n {vdd} 51.625n 0)
rt14 t14_source t14 1k
vt15 t15_source 0 pwl(0 0 33.575n 0 33.625n {vdd} 35.575n {vdd} 35.625n 0 47.575n 0 47.625n {vdd} 49.575n {vdd} 49.625n 0)
rt15 t15_source t15 1k

* FIRE moves at 2n+0.2 ns, low in every third period
vfire fire_source 0 pwl(0 0 2.175n 0 2.225n {vdd} 6.175n {vdd} 6.225n 0 8.175n 0 8.225n {vdd} 12.175n {vdd} 12.225n 0 14.175n 0 14.225n {vdd} 18.175n {vdd} 18.225n 0 20.175n 0 20.225n {vdd} 24.175n {vdd} 24.225n 0 26.175n 0 26.225n {vdd} 30.175n {vdd} 30.225n 0 32.175n 0 32.225n {vdd} 36.175n {vdd} 36.225n 0 38.175n 0 38.225n {vdd} 42.175n {vdd} 42.225n 0 44.175n 0 44.225n {vdd} 48.175n {vdd} 48.225n 0 50.175n 0 50.225n {vdd})
rfire fire_source fire 1k

xdut vdd 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fire vdd capture pd code3 code2 code1 code0 valid encoder

* next stage: a kit flip-flop on each output
xload3 l3 lb3 capture code3 vdd vdd 0 sg13g2_dfrbp_1
xload2 l2 lb2 capture code2 vdd vdd 0 sg13g2_dfrbp_1
xload1 l1 lb1 capture code1 vdd vdd 0 sg13g2_dfrbp_1
xload0 l0 lb0 capture code0 vdd vdd 0 sg13g2_dfrbp_1
xloadv lv lbv capture valid vdd vdd 0 sg13g2_dfrbp_1

.control
save v(vdd) v(code3) v(code2) v(code1) v(code0) v(valid) v(xdut.code3_d) v(xdut.code2_d) v(xdut.code1_d) v(xdut.code0_d)
tran 5p 57n
let supply = v(vdd)[0]
let half = supply / 2
compose expected values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 7 0 1 5 9 12 13 14 0
compose fired values 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1
let encoder_errors = 0
let valid_errors = 0
let encoder_late = 0

* CODE after the falling CAPTURE edge at 2n+3 ns, encoder output 0.6 ns after T moves
let n = 1
while n <= 25
  let t_code = 2n * n + 4.5n
  let t_ready = 2n * n + 2.2n
  meas tran b3 find v(code3) at=$&t_code
  meas tran b2 find v(code2) at=$&t_code
  meas tran b1 find v(code1) at=$&t_code
  meas tran b0 find v(code0) at=$&t_code
  meas tran bv find v(valid) at=$&t_code
  meas tran d3 find v(xdut.code3_d) at=$&t_ready
  meas tran d2 find v(xdut.code2_d) at=$&t_ready
  meas tran d1 find v(xdut.code1_d) at=$&t_ready
  meas tran d0 find v(xdut.code0_d) at=$&t_ready
  let code = 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
  let early = 8 * (d3 gt half) + 4 * (d2 gt half) + 2 * (d1 gt half) + (d0 gt half)
  if code ne expected[n - 1]
    let encoder_errors = encoder_errors + 1
    echo "vector $&n: code $&code, expected $&expected[$&n - 1]"
  end
  if early ne expected[n - 1]
    let encoder_late = encoder_late + 1
  end
  if (bv gt half) ne fired[n - 1]
    let valid_errors = valid_errors + 1
  end
  let n = n + 1
end

* cleared by PD
meas tran p3 max v(code3) from=56.2n to=57n
meas tran p2 max v(code2) from=56.2n to=57n
meas tran p1 max v(code1) from=56.2n to=57n
meas tran p0 max v(code0) from=56.2n to=57n
meas tran pv max v(valid) from=56.2n to=57n
let pd_errors = (p3 gt half) + (p2 gt half) + (p1 gt half) + (p0 gt half) + (pv gt half)

* slowest encoder output, 15 to the T9 bubble at 35.6 ns
meas tran settle3 when v(xdut.code3_d)=$&half cross=LAST from=35.6n to=37n
let encoder_delay_ps = (settle3 - 35.6n) * 1e12

echo "encoder_errors = $&encoder_errors"
echo "encoder_late = $&encoder_late"
echo "valid_errors = $&valid_errors"
echo "pd_errors = $&pd_errors"
echo "encoder_delay_ps = $&encoder_delay_ps"
.endc
.end
