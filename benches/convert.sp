flash_adc convert bench, uniform mode, full-scale step before every code centre
.include spice/flash_adc.spice
.include spice/comparator_array.spice
.include build/sampler/sampler.spice

.param fclk_mhz=500
.param per={1u/fclk_mhz}
.param trelease={10.7*per}
.param tfirst={11*per}
.param tstop={tfirst+64*per}
.param tedge=50p

* input pattern: even ticks a full-scale end, odd ticks code centre floor(n/2) mod 16
.func code(n) {floor(n/2)-16*floor(n/32)}
.func level(n) {n < 0 ? -187.5m : (n-2*floor(n/2) > 0.5 ? (code(n)-7.5)*25m : (code(n) < 8 ? 187.5m : -187.5m))}
.func tick(t) {floor((t-tfirst)/per)}
.func ramp(t) {min(1, (t-tfirst-tick(t)*per)/tedge)}

* supplies, the drivers on their own
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* input through 100 ohm a side
Bvin vin 0 V = level(tick(time)-1) + (level(tick(time))-level(tick(time)-1))*ramp(time)
Binp inp_src 0 V = 0.75 + v(vin)/2
Binn inn_src 0 V = 0.75 - v(vin)/2
Rinp inp_src inp 100
Rinn inn_src inn 100

* references through 20 ohm
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.65
Rrefp refp_src refp 20
Rrefn refn_src refn 20

* clock through a kit buffer, power-down, bias current following PD
Vclk clk_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {per/2-tedge} {per})
xclkdrv clk clk_src vdrv 0 sg13g2_buf_4
Vpd pd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
Ibias vdrv ibias PWL(0 0 {trelease} 0 {trelease+tedge} 50u)
Rbias vdrv ibias 1meg

* uniform mode
Vfactor2 factor2 0 0
Vfactor1 factor1 0 0
Vfactor0 factor0 0 0

xadc vdd 0 inp inn refp refn ibias clk pd factor2 factor1 factor0
+ code3 code2 code1 code0 valid
+ vdrv 0 0 0 0 0 vdrv 0 0 0 0 0
+ vdrv 0 0 0 0 0 vdrv 0 0 0 0 0
+ vdrv 0 0 0 0 0 vdrv 0 0 0 0 0
+ vdrv 0 0 0 0 0 vdrv 0 0 0 0 0
+ vdrv 0 0 0 0 0 vdrv 0 0 0 0 0
+ vdrv 0 0 0 0 0 vdrv 0 0 0 0 0
+ vdrv 0 0 0 0 0 vdrv 0 0 0 0 0
+ vdrv 0 0 0 0 0
+ flash_adc

* each output drives a kit flip-flop
xload3 nc3 ncb3 0 code3 vdrv vdrv 0 sg13g2_dfrbp_1
xload2 nc2 ncb2 0 code2 vdrv vdrv 0 sg13g2_dfrbp_1
xload1 nc1 ncb1 0 code1 vdrv vdrv 0 sg13g2_dfrbp_1
xload0 nc0 ncb0 0 code0 vdrv vdrv 0 sg13g2_dfrbp_1
xloadv ncv ncbv 0 valid vdrv vdrv 0 sg13g2_dfrbp_1

.tran 10p {tstop}
.meas tran supply_avg avg i(vdd) from={tfirst+30*per} to={tstop}
.meas tran power_mw param='-supply_avg*vdd*1e3'

.control
save v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid)
.endc
.end
