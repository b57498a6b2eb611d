flash_adc wake-up bench, FACTOR 5, input at the opposite end through power-down
.param fclk_mhz=500
.param wake_code=12
.param per={1u/fclk_mhz}
.param tedge=50p
.param trelease={82.35*per}
.param tstop={trelease+42*per}
.include benches/converter_fixture.spice
Vcm cm 0 0

* the clock runs for the last 40 ns of power-down, where the supply current is taken
.param tclock={trelease-20.35*per}

* an inner code centre after the release, the opposite full-scale end before it
.param centre={(wake_code-7.5)*25m}
.param opposite={wake_code < 8 ? 187.5m : -187.5m}
Vvin vin 0 PWL(0 {opposite} {trelease} {opposite} {trelease+tedge} {centre})
Vpd pd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
Vfactor2 factor2 0 {vdd}
Vfactor1 factor1 0 0
Vfactor0 factor0 0 {vdd}

* idle stretches take 100 ps steps
* the run starts from zero (uic): with PD high the operating point does not converge at ss_hot, where
* Newton stalls on the track-and-hold's isolated-well diode; the start from zero leaves a supply current
* that falls for over 100 ns (2 uA at 60 ns at tt), so power-down lasts 165 ns before the release
.tran 25p {tstop} 0 100p uic

.control
save v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid) i(vdd)
save v(vdd) v(inp) v(inn) v(pd) v(xadc.holdp) v(xadc.holdn) v(xadc.sample) v(xadc.xth.gate_p) v(xadc.xth.top_p) v(xadc.xth.bottom_p) v(xadc.xth.control_p) v(xadc.xth.series_p) v(xadc.xth.mid_p) v(xadc.xth.release_p) v(xadc.xth.stack_p) v(xadc.xth.gate_n) v(xadc.xth.top_n) v(xadc.xth.bottom_n) v(xadc.xth.control_n) v(xadc.xth.series_n) v(xadc.xth.mid_n) v(xadc.xth.release_n) v(xadc.xth.stack_n) v(xadc.xth.sample_n) v(xadc.xth.power_up) v(xadc.connect)
run
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid) v(vdd) i(vdd)
wrdata th.dat v(vdd) v(inp) v(inn) v(pd) v(xadc.holdp) v(xadc.holdn) v(xadc.sample) v(xadc.xth.gate_p) v(xadc.xth.top_p) v(xadc.xth.bottom_p) v(xadc.xth.control_p) v(xadc.xth.series_p) v(xadc.xth.mid_p) v(xadc.xth.release_p) v(xadc.xth.stack_p) v(xadc.xth.gate_n) v(xadc.xth.top_n) v(xadc.xth.bottom_n) v(xadc.xth.control_n) v(xadc.xth.series_n) v(xadc.xth.mid_n) v(xadc.xth.release_n) v(xadc.xth.stack_n) v(xadc.xth.sample_n) v(xadc.xth.power_up) v(xadc.connect)
.endc
.end
