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

* whole-converter runs relax reltol to the default and let idle stretches take 100 ps steps,
* which halves the CPU time, because every code is decided at least 12.5 mV from a threshold
.option reltol=1e-3
.tran 25p {tstop} 0 100p

.control
save v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid) i(vdd)
save v(vdd) v(inp) v(inn) v(pd) v(xadc.holdp) v(xadc.holdn) v(xadc.sample) v(xadc.xth.track) v(xadc.xth.hold) v(xadc.xth.hold_late) v(xadc.xth.gate_p) v(xadc.xth.top_p) v(xadc.xth.bottom_p) v(xadc.xth.control_p) v(xadc.xth.mid_p) v(xadc.xth.gate_n) v(xadc.xth.top_n) v(xadc.xth.bottom_n) v(xadc.xth.control_n) v(xadc.xth.mid_n)
run
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(clk) v(vin) v(pd) v(code3) v(code2) v(code1) v(code0) v(valid) v(vdd) i(vdd)
wrdata th.dat v(vdd) v(inp) v(inn) v(pd) v(xadc.holdp) v(xadc.holdn) v(xadc.sample) v(xadc.xth.track) v(xadc.xth.hold) v(xadc.xth.hold_late) v(xadc.xth.gate_p) v(xadc.xth.top_p) v(xadc.xth.bottom_p) v(xadc.xth.control_p) v(xadc.xth.mid_p) v(xadc.xth.gate_n) v(xadc.xth.top_n) v(xadc.xth.bottom_n) v(xadc.xth.control_n) v(xadc.xth.mid_n)
.endc
.end
