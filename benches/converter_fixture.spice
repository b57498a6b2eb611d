* converter bench fixture: supplies, references, clock, bias, the macro and its loads

* whole-converter runs take the default reltol and trapezoidal integration, which cut the CPU time by
* more than half, because every code is decided at least 12.5 mV from a threshold
.option reltol=1e-3 method=trap

* the klu solver takes about half the CPU time of the default one here, with the same codes, power
* and hold drift at tt; it stays out of the signoff options because it breaks .noise
.option klu
.include spice/flash_adc.spice
.include spice/comparator_array.spice
.include build/sampler/sampler.spice
.include benches/trim_pins.spice

* supplies, the drivers on their own
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* input through 100 ohm a side, common mode moved by each deck's source on cm
Binp inp_src 0 V = 0.75 + v(cm) + v(vin)/2
Binn inn_src 0 V = 0.75 + v(cm) - v(vin)/2
Rinp inp_src inp 100
Rinn inn_src inn 100

* references through 20 ohm
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.65
Rrefp refp_src refp 20
Rrefn refn_src refn 20

* clock through a kit buffer, bias current following PD
Vclk clk_src 0 PULSE(0 {vdd} {tclock} {tedge} {tedge} {per/2-tedge} {per})
xclkdrv clk clk_src vdrv 0 sg13g2_buf_4
Bbias vdrv ibias I = 50u*(1 - v(pd)/{vdd})
Rbias vdrv ibias 1meg

xadc vdd 0 inp inn refp refn ibias clk pd factor2 factor1 factor0
+ code3 code2 code1 code0 valid
+ trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim4_5 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 trim6_5 trim6_4 trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_5 trim7_4 trim7_3 trim7_2 trim7_1 trim7_0 trim8_5 trim8_4 trim8_3 trim8_2 trim8_1 trim8_0
+ trim9_5 trim9_4 trim9_3 trim9_2 trim9_1 trim9_0 trim10_5 trim10_4 trim10_3 trim10_2 trim10_1 trim10_0
+ trim11_5 trim11_4 trim11_3 trim11_2 trim11_1 trim11_0 trim12_5 trim12_4 trim12_3 trim12_2 trim12_1 trim12_0
+ trim13_5 trim13_4 trim13_3 trim13_2 trim13_1 trim13_0 trim14_5 trim14_4 trim14_3 trim14_2 trim14_1 trim14_0
+ trim15_5 trim15_4 trim15_3 trim15_2 trim15_1 trim15_0
+ flash_adc

* each output drives a kit flip-flop
xload3 nc3 ncb3 0 code3 vdrv vdrv 0 sg13g2_dfrbp_1
xload2 nc2 ncb2 0 code2 vdrv vdrv 0 sg13g2_dfrbp_1
xload1 nc1 ncb1 0 code1 vdrv vdrv 0 sg13g2_dfrbp_1
xload0 nc0 ncb0 0 code0 vdrv vdrv 0 sg13g2_dfrbp_1
xloadv ncv ncbv 0 valid vdrv vdrv 0 sg13g2_dfrbp_1
