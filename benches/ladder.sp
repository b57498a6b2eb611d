ladder: tap pairs against (k-8)*25 mV and settling after power-down release

.param supply={vdd}

vsupply VDD 0 {supply}
vground VSS 0 0
vpd PD 0 pwl(0 {supply} 5n {supply} 5.05n 0)

* references through their source resistance
vrefp refp_source 0 0.85
rrefp refp_source REFP 20
vrefn refn_source 0 0.65
rrefn refn_source REFN 20

xladder VDD VSS REFP REFN PD TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 ladder

* comparator reference gates and tap wiring
cload1 TAP1 0 40f
cload2 TAP2 0 40f
cload3 TAP3 0 40f
cload4 TAP4 0 40f
cload5 TAP5 0 40f
cload6 TAP6 0 40f
cload7 TAP7 0 40f
cload8 TAP8 0 40f
cload9 TAP9 0 40f
cload10 TAP10 0 40f
cload11 TAP11 0 40f
cload12 TAP12 0 40f
cload13 TAP13 0 40f
cload14 TAP14 0 40f
cload15 TAP15 0 40f

.control
save v(TAP1) v(TAP2) v(TAP3) v(TAP4) v(TAP5) v(TAP6) v(TAP7) v(TAP8) v(TAP9) v(TAP10) v(TAP11) v(TAP12) v(TAP13) v(TAP14) v(TAP15) v(refp_source) v(xladder.top) v(REFN) i(vrefp)
tran 10p 60n 0 20p
let last = length(time) - 1
let ladder_err_mv = 0
let settle = 0
* the pair k and 16-k has the same error as k, so k runs to 7
let pair = v(TAP1) - v(TAP15)
let err = abs(pair[last] - (1 - 8) * 25m) * 1e3
if err > ladder_err_mv
  let ladder_err_mv = err
end
let outside = abs(pair - pair[last]) gt 1m
let t_out = vecmax(time * outside)
if t_out > settle
  let settle = t_out
end
let pair = v(TAP2) - v(TAP14)
let err = abs(pair[last] - (2 - 8) * 25m) * 1e3
if err > ladder_err_mv
  let ladder_err_mv = err
end
let outside = abs(pair - pair[last]) gt 1m
let t_out = vecmax(time * outside)
if t_out > settle
  let settle = t_out
end
let pair = v(TAP3) - v(TAP13)
let err = abs(pair[last] - (3 - 8) * 25m) * 1e3
if err > ladder_err_mv
  let ladder_err_mv = err
end
let outside = abs(pair - pair[last]) gt 1m
let t_out = vecmax(time * outside)
if t_out > settle
  let settle = t_out
end
let pair = v(TAP4) - v(TAP12)
let err = abs(pair[last] - (4 - 8) * 25m) * 1e3
if err > ladder_err_mv
  let ladder_err_mv = err
end
let outside = abs(pair - pair[last]) gt 1m
let t_out = vecmax(time * outside)
if t_out > settle
  let settle = t_out
end
let pair = v(TAP5) - v(TAP11)
let err = abs(pair[last] - (5 - 8) * 25m) * 1e3
if err > ladder_err_mv
  let ladder_err_mv = err
end
let outside = abs(pair - pair[last]) gt 1m
let t_out = vecmax(time * outside)
if t_out > settle
  let settle = t_out
end
let pair = v(TAP6) - v(TAP10)
let err = abs(pair[last] - (6 - 8) * 25m) * 1e3
if err > ladder_err_mv
  let ladder_err_mv = err
end
let outside = abs(pair - pair[last]) gt 1m
let t_out = vecmax(time * outside)
if t_out > settle
  let settle = t_out
end
let pair = v(TAP7) - v(TAP9)
let err = abs(pair[last] - (7 - 8) * 25m) * 1e3
if err > ladder_err_mv
  let ladder_err_mv = err
end
let outside = abs(pair - pair[last]) gt 1m
let t_out = vecmax(time * outside)
if t_out > settle
  let settle = t_out
end
let ladder_settle_ns = (settle - 5.025n) * 1e9
let ladder_ua = -i(vrefp)[last] * 1e6
* switch plus the REFP source resistance, as a share of the ladder
let ladder_switch_pct = (v(refp_source)[last] - v(xladder.top)[last]) / (v(xladder.top)[last] - v(REFN)[last]) * 100
let ladder_pd_na = vecmax(abs(i(vrefp)) * (time lt 4n)) * 1e9
print ladder_err_mv ladder_settle_ns ladder_ua ladder_switch_pct ladder_pd_na
.endc
.end
