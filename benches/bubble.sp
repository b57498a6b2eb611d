flash_adc bubble bench, adjacent thresholds crossed by trim at both ends and mid-scale
.param fclk_mhz=500
.param per={1u/fclk_mhz}
.param tedge=50p
.param tclock=0
.param trelease={1.7*per}
.param tfirst={2*per}
* the input steps 0.5 ns after the rising CLK edge, between two sampling instants at every corner,
* which fall 0.43 to 1.0 ns after the falling edge
.param tstep=0.5n
.param tstop={tfirst+40*per}
.include benches/converter_fixture.spice
Vcm cm 0 0

* raise the lower threshold of each pair to full reach, lower the upper one
.param trim1=63 trim2=31 trim8=63 trim9=31 trim14=63 trim15=31

* inputs at code centres 1, 8 and 14, each inside its crossed pair
.func level(n) {n-3*floor(n/3) < 0.5 ? -162.5m : (n-3*floor(n/3) < 1.5 ? 12.5m : 162.5m)}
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
save v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid)
run
set wr_singlescale
set wr_vecnames
wrdata bubble.dat v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid)
.endc
.end
