flash_adc common-mode bench, uniform mode, every code centre with the input common mode 25 mV up, then 25 mV down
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

* code centre n mod 16 at tick n, one LSB up each tick and a full-scale step at the wrap
.func code(n) {n-16*floor(n/16)}
.func level(n) {n < 0 ? -187.5m : (code(n)-7.5)*25m}
.func tick(t) {floor((t-tfirst-tstep)/per)}
.func ramp(t) {min(1, (t-tfirst-tstep-tick(t)*per)/tedge)}
Bvin vin 0 V = level(tick(time)-1) + (level(tick(time))-level(tick(time)-1))*ramp(time)

* the first fired tick after the release wait is tick 26, so ticks 26 to 41 convert every code centre
* 25 mV above the common mode and ticks 42 to 57 every one 25 mV below it
.param tmove={tfirst+tstep+42*per}
Vcm cm 0 PWL(0 25m {tmove} 25m {tmove+tedge} -25m)

Vpd pd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
Vfactor2 factor2 0 0
Vfactor1 factor1 0 0
Vfactor0 factor0 0 0

* idle stretches take 100 ps steps
.tran 25p {tstop} 0 100p

.control
save v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid)
run
set wr_singlescale
set wr_vecnames
wrdata common_mode.dat v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid)
.endc
.end
