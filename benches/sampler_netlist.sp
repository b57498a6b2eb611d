synthesised sampler in kit cells, 500 MHz, PD release, FACTOR 1 then 0
.include build/sampler/sampler.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* drivers on their own supply, clock rising at 2k+1 ns
vclock clock_source 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
xclock clk clock_source bench 0 sg13g2_buf_4
vpd pd_source 0 pwl(0 {vdd} 10.475n {vdd} 10.525n 0)
xpd pd pd_source bench 0 sg13g2_buf_2
vfactor0 factor0_source 0 pwl(0 {vdd} 120.475n {vdd} 120.525n 0)
xfactor0 factor0 factor0_source bench 0 sg13g2_buf_1
vfactor1 factor1 0 0
vfactor2 factor2 0 0

xdut vdd 0 clk pd factor2 factor1 factor0 fire sampler

* next stage: the clock gate of clock_phases and the encoder's FIRE register
cload fire 0 10f

.control
save v(vdd) v(clk) v(fire)
tran 5p 162n
let half = v(vdd)[0] / 2

* FIRE of the RTL for the same stimulus, one bit a tick from the edge at 1 ns
compose expected values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 1 0 0 0 0 0 1 0 0 0 0 1 1 0 0 0 0 0 0 0 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let fire_mismatches = 0
let tick = 0
while tick < 80
  let moment = 1.5n + tick * 2n
  meas tran level find v(fire) at=$&moment
  if (level gt half) ne expected[tick]
    let fire_mismatches = fire_mismatches + 1
  end
  let tick = tick + 1
end

* clock to FIRE at the first fired tick, edge 32 at 63 ns
meas tran fire_rise trig v(clk) val=$&half rise=32 targ v(fire) val=$&half rise=1
meas tran fire_fall trig v(clk) val=$&half rise=33 targ v(fire) val=$&half fall=1
let fire_rise_ps = fire_rise * 1e12
let fire_fall_ps = fire_fall * 1e12
echo "fire_mismatches = $&fire_mismatches"
echo "fire_rise_ps = $&fire_rise_ps"
echo "fire_fall_ps = $&fire_fall_ps"
.endc
.end
