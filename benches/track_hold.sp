track_hold: full-scale steps through 0.94 ns of tracking into fifteen active preamps

.param supply={vdd}

* supplies, the drivers on their own
vsupply VDD 0 {supply}
vground VSS 0 0
vdriver VDRV 0 {supply}

* power-down released a period before the first tick
vpd pd_source 0 pwl(0 {supply} 0.5n {supply} 0.55n 0)
rpd pd_source PD 100

* SAMPLE as clock_phases makes it at tt, rising 0.27 ns after each rising CLK edge, 0.94 ns of tracking
vsample sample_source 0 pulse(0 {supply} 2.21n 50p 50p 0.89n 2n)
xsample_buffer sample_b sample_source VDRV VSS sg13g2_inv_4
xsample_driver SAMPLE sample_b VDRV VSS sg13g2_inv_16
csample SAMPLE VSS 40f

* +FS, a step to -FS at 4 ns and back to +FS at 8 ns, each on a rising CLK edge
vinp inp_source 0 pwl(0 0.85 4n 0.85 4.05n 0.65 8n 0.65 8.05n 0.85)
vinn inn_source 0 pwl(0 0.65 4n 0.65 4.05n 0.85 8n 0.85 8.05n 0.65)
rinp inp_source INP 100
rinn inn_source INN 100

xth VDD VSS INP INN HOLDP HOLDN SAMPLE PD track_hold

* ladder taps, 12.5 mV apart about the input common mode
vtap1 tap1_source 0 0.6625
vtap2 tap2_source 0 0.675
vtap3 tap3_source 0 0.6875
vtap4 tap4_source 0 0.7
vtap5 tap5_source 0 0.7125
vtap6 tap6_source 0 0.725
vtap7 tap7_source 0 0.7375
vtap8 tap8_source 0 0.75
vtap9 tap9_source 0 0.7625
vtap10 tap10_source 0 0.775
vtap11 tap11_source 0 0.7875
vtap12 tap12_source 0 0.8
vtap13 tap13_source 0 0.8125
vtap14 tap14_source 0 0.825
vtap15 tap15_source 0 0.8375
rtap1 tap1_source TAP1 1.5k
rtap2 tap2_source TAP2 1.5k
rtap3 tap3_source TAP3 1.5k
rtap4 tap4_source TAP4 1.5k
rtap5 tap5_source TAP5 1.5k
rtap6 tap6_source TAP6 1.5k
rtap7 tap7_source TAP7 1.5k
rtap8 tap8_source TAP8 1.5k
rtap9 tap9_source TAP9 1.5k
rtap10 tap10_source TAP10 1.5k
rtap11 tap11_source TAP11 1.5k
rtap12 tap12_source TAP12 1.5k
rtap13 tap13_source TAP13 1.5k
rtap14 tap14_source TAP14 1.5k
rtap15 tap15_source TAP15 1.5k

* preamp bias from its own diode, always on
ibias VDRV IBIAS 50u
xbias VDD VSS IBIAS VSS NBIAS bias

* the fifteen preamps, active throughout, trim at 100000
xpre1 VDD VSS HOLDP HOLDN TAP1 TAP15 NBIAS VDD VSS VSS VSS VSS VSS OUTP1 OUTN1 slice_preamp
xpre2 VDD VSS HOLDP HOLDN TAP2 TAP14 NBIAS VDD VSS VSS VSS VSS VSS OUTP2 OUTN2 slice_preamp
xpre3 VDD VSS HOLDP HOLDN TAP3 TAP13 NBIAS VDD VSS VSS VSS VSS VSS OUTP3 OUTN3 slice_preamp
xpre4 VDD VSS HOLDP HOLDN TAP4 TAP12 NBIAS VDD VSS VSS VSS VSS VSS OUTP4 OUTN4 slice_preamp
xpre5 VDD VSS HOLDP HOLDN TAP5 TAP11 NBIAS VDD VSS VSS VSS VSS VSS OUTP5 OUTN5 slice_preamp
xpre6 VDD VSS HOLDP HOLDN TAP6 TAP10 NBIAS VDD VSS VSS VSS VSS VSS OUTP6 OUTN6 slice_preamp
xpre7 VDD VSS HOLDP HOLDN TAP7 TAP9 NBIAS VDD VSS VSS VSS VSS VSS OUTP7 OUTN7 slice_preamp
xpre8 VDD VSS HOLDP HOLDN TAP8 TAP8 NBIAS VDD VSS VSS VSS VSS VSS OUTP8 OUTN8 slice_preamp
xpre9 VDD VSS HOLDP HOLDN TAP9 TAP7 NBIAS VDD VSS VSS VSS VSS VSS OUTP9 OUTN9 slice_preamp
xpre10 VDD VSS HOLDP HOLDN TAP10 TAP6 NBIAS VDD VSS VSS VSS VSS VSS OUTP10 OUTN10 slice_preamp
xpre11 VDD VSS HOLDP HOLDN TAP11 TAP5 NBIAS VDD VSS VSS VSS VSS VSS OUTP11 OUTN11 slice_preamp
xpre12 VDD VSS HOLDP HOLDN TAP12 TAP4 NBIAS VDD VSS VSS VSS VSS VSS OUTP12 OUTN12 slice_preamp
xpre13 VDD VSS HOLDP HOLDN TAP13 TAP3 NBIAS VDD VSS VSS VSS VSS VSS OUTP13 OUTN13 slice_preamp
xpre14 VDD VSS HOLDP HOLDN TAP14 TAP2 NBIAS VDD VSS VSS VSS VSS VSS OUTP14 OUTN14 slice_preamp
xpre15 VDD VSS HOLDP HOLDN TAP15 TAP1 NBIAS VDD VSS VSS VSS VSS VSS OUTP15 OUTN15 slice_preamp

.control
save v(sample) v(inp) v(inn) v(holdp) v(holdn) v(pd) v(vdd) v(xth.gate_p) v(xth.gate_n)
+ v(xth.top_p) v(xth.bottom_p) v(xth.control_p) v(xth.series_p) v(xth.mid_p)
+ v(xth.top_n) v(xth.bottom_n) v(xth.control_n) v(xth.series_n) v(xth.mid_n)
+ v(xth.sample_n) v(xth.power_up) v(xth.release_p) v(xth.release_n) v(xth.stack_p) v(xth.stack_n)
tran 2p 12.3n 0 10p

* device stress, read by th_stress.py from this record
set wr_singlescale
set wr_vecnames
wrdata th.dat v(vdd) v(inp) v(inn) v(holdp) v(holdn) v(sample) v(pd) v(xth.gate_p) v(xth.gate_n)
+ v(xth.top_p) v(xth.bottom_p) v(xth.control_p) v(xth.series_p) v(xth.mid_p)
+ v(xth.top_n) v(xth.bottom_n) v(xth.control_n) v(xth.series_n) v(xth.mid_n)
+ v(xth.sample_n) v(xth.power_up) v(xth.release_p) v(xth.release_n) v(xth.stack_p) v(xth.stack_n)

define larger(first, second) (first + second + abs(first - second)) / 2
define smaller(first, second) (first + second - abs(first - second)) / 2
let half_supply = mean(v(vdd)) / 2
let gate_off_level = mean(v(vdd)) / 10

* held differential where CONNECT falls, 0.2 ns after the rising CLK edge that ends each hold phase
let held = v(holdp) - v(holdn)
meas tran minus_step find held at=6.2n
meas tran minus_steady find held at=8.2n
meas tran plus_step find held at=10.2n
meas tran plus_final find held at=12.2n
let settle_err_mv = 1e3 * larger(abs(minus_step - minus_steady), abs(plus_step - plus_final))
let gain_error_pct = 100 * abs((plus_final - minus_steady) / 0.4 - 1)
print settle_err_mv gain_error_pct

* drift from both switch gates below a tenth of the supply to where CONNECT falls
* the gate edge itself deposits the switch charge, which gain_error_pct covers, so the window opens after it
let vgs_p = v(xth.gate_p) - v(inp)
let vgs_n = v(xth.gate_n) - v(inn)
let drift_mv = 0
let turn_off_ps = 0
foreach tick 4e-9 6e-9 8e-9 10e-9
  let window_start = $tick + 1.1e-9
  let stop = $tick + 2.2e-9
  meas tran sample_fall when v(sample)=$&half_supply fall=1 from=$&window_start to=$&stop
  meas tran open_p when vgs_p=0 fall=1 from=$&window_start to=$&stop
  meas tran open_n when vgs_n=0 fall=1 from=$&window_start to=$&stop
  let turn_off_ps = larger(turn_off_ps, 1e12 * (larger(open_p, open_n) - sample_fall))
  meas tran low_p when v(xth.gate_p)=$&gate_off_level fall=1 from=$&window_start to=$&stop
  meas tran low_n when v(xth.gate_n)=$&gate_off_level fall=1 from=$&window_start to=$&stop
  let start = larger(low_p, low_n)
  meas tran drift_start find held at=$&start
  meas tran drift_high max held from=$&start to=$&stop
  meas tran drift_low min held from=$&start to=$&stop
  let drift_mv = larger(drift_mv, 1e3 * larger(drift_high - drift_start, drift_start - drift_low))
end
print drift_mv turn_off_ps

* turn-on: SAMPLE at half supply to the switch gate-source voltage within 10 % of its final tracking value
let turn_on_ps = 0
let track_window_ps = 1e6
foreach tick 4e-9 6e-9 8e-9 10e-9
  let window_start = $tick
  let final = $tick + 1.15e-9
  meas tran sample_rise when v(sample)=$&half_supply rise=1 from=$&window_start to=$&final
  let window_end = $tick + 1.5e-9
  meas tran sample_fall when v(sample)=$&half_supply fall=1 from=$&window_start to=$&window_end
  let track_window_ps = smaller(track_window_ps, 1e12 * (sample_fall - sample_rise))
  foreach side p n
    meas tran boost_final find vgs_$side at=$&final
    let boost_level = 0.9 * boost_final
    meas tran switch_on when vgs_$side=$&boost_level rise=1 from=$&window_start to=$&final
    let turn_on_ps = larger(turn_on_ps, 1e12 * (switch_on - sample_rise))
  end
end
print turn_on_ps track_window_ps
.endc
.end
