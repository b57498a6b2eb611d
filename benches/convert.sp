flash_adc convert bench, uniform mode, full-scale step before every code centre
.param fclk_mhz=500
.param per={1u/fclk_mhz}
.param tedge=50p
.param tclock=0
.param trelease={1.7*per}
.param tfirst={2*per}
* the input steps 0.5 ns after the rising CLK edge, between two sampling instants at every corner,
* which fall 0.43 to 1.0 ns after the falling edge
.param tstep=0.5n
.param tstop={tfirst+64*per}
.include benches/converter_fixture.spice
Vcm cm 0 0

* even ticks a full-scale end, odd ticks code centre floor(n/2) mod 16
.func code(n) {floor(n/2)-16*floor(n/32)}
.func level(n) {n < 0 ? -187.5m : (n-2*floor(n/2) > 0.5 ? (code(n)-7.5)*25m : (code(n) < 8 ? 187.5m : -187.5m))}
.func tick(t) {floor((t-tfirst-tstep)/per)}
.func ramp(t) {min(1, (t-tfirst-tstep-tick(t)*per)/tedge)}
Bvin vin 0 V = level(tick(time)-1) + (level(tick(time))-level(tick(time)-1))*ramp(time)

Vpd pd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
Vfactor2 factor2 0 0
Vfactor1 factor1 0 0
Vfactor0 factor0 0 0

* idle stretches take 100 ps steps
.tran 25p {tstop} 0 100p

.control
save v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid) i(vdd)
save v(vdd) v(inp) v(inn) v(pd) v(xadc.holdp) v(xadc.holdn) v(xadc.sample) v(xadc.xth.gate_p) v(xadc.xth.top_p) v(xadc.xth.bottom_p) v(xadc.xth.control_p) v(xadc.xth.series_p) v(xadc.xth.mid_p) v(xadc.xth.release_p) v(xadc.xth.stack_p) v(xadc.xth.gate_n) v(xadc.xth.top_n) v(xadc.xth.bottom_n) v(xadc.xth.control_n) v(xadc.xth.series_n) v(xadc.xth.mid_n) v(xadc.xth.release_n) v(xadc.xth.stack_n) v(xadc.xth.sample_n) v(xadc.xth.power_up) v(xadc.connect)
run
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid) v(vdd) i(vdd)
wrdata th.dat v(vdd) v(inp) v(inn) v(pd) v(xadc.holdp) v(xadc.holdn) v(xadc.sample) v(xadc.xth.gate_p) v(xadc.xth.top_p) v(xadc.xth.bottom_p) v(xadc.xth.control_p) v(xadc.xth.series_p) v(xadc.xth.mid_p) v(xadc.xth.release_p) v(xadc.xth.stack_p) v(xadc.xth.gate_n) v(xadc.xth.top_n) v(xadc.xth.bottom_n) v(xadc.xth.control_n) v(xadc.xth.series_n) v(xadc.xth.mid_n) v(xadc.xth.release_n) v(xadc.xth.stack_n) v(xadc.xth.sample_n) v(xadc.xth.power_up) v(xadc.connect)
.endc
.end
