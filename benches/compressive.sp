flash_adc compressive bench, FACTOR 1, a new code centre every tick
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

* code (5n + 3) mod 16 at tick n, so a stale code is always wrong
.func code(n) {5*n+3-16*floor((5*n+3)/16)}
.func level(n) {(code(n)-7.5)*25m}
.func tick(t) {floor((t-tfirst-tstep)/per)}
.func ramp(t) {min(1, (t-tfirst-tstep-tick(t)*per)/tedge)}
Bvin vin 0 V = level(tick(time)-1) + (level(tick(time))-level(tick(time)-1))*ramp(time)

Vpd pd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
Vfactor2 factor2 0 0
Vfactor1 factor1 0 0
Vfactor0 factor0 0 {vdd}

* idle stretches take 100 ps steps
.tran 25p {tstop} 0 100p

.control
save v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid) v(xadc.fire)
run
set wr_singlescale
set wr_vecnames
wrdata compressive.dat v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid) v(xadc.fire)
.endc
.end
