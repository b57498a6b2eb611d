flash_adc wake-up bench, FACTOR 5, input at the opposite end through power-down
.param fclk_mhz=500
.param per={1u/fclk_mhz}
.param tedge=50p
.param trelease1={50.35*per}
.param tsleep2={trelease1+45*per}
.param trelease2={tsleep2+50.6*per}
.param tstop={trelease2+45*per}
.include benches/converter_fixture.spice

* code 3 after the first release, code 12 after the second
Vvin vin 0 PWL(0 187.5m {trelease1} 187.5m {trelease1+tedge} -112.5m
+ {tsleep2} -112.5m {tsleep2+tedge} -187.5m {trelease2} -187.5m {trelease2+tedge} 112.5m)
Vpd pd 0 PWL(0 {vdd} {trelease1} {vdd} {trelease1+tedge} 0
+ {tsleep2} 0 {tsleep2+tedge} {vdd} {trelease2} {vdd} {trelease2+tedge} 0)
Vfactor2 factor2 0 {vdd}
Vfactor1 factor1 0 0
Vfactor0 factor0 0 {vdd}

.tran 10p {tstop}
.meas tran pd_supply_avg avg i(vdd) from={trelease1-40n} to={trelease1-2n}
.meas tran pd_current_ua param='-pd_supply_avg*1e6'

.control
save v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid)
.endc
.end
