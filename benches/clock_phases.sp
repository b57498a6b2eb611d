clock_phases with its loads, one power-down period then fired and idle ticks

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* clock from 50 ps edges through a kit buffer on the bench supply, low in period 0, rising at 2k ns
vclock clock_source 0 pulse(0 {vdd} 1.96n 50p 50p 0.95n 2n)
xclock clk clock_source bench 0 sg13g2_buf_4

* FIRE moves 0.2 ns after each rising edge: periods 1 to 4 are 1 1 0 1
vfire fire_source 0 pwl(0 0 2.175n 0 2.225n {vdd} 6.175n {vdd} 6.225n 0 8.175n 0 8.225n {vdd})
rfire fire_source fire 1k
cfire fire 0 5f

* PD high through period 0, released at 1.5 ns
vpd pd_source 0 pwl(0 {vdd} 1.475n {vdd} 1.525n 0)
rpd pd_source pd 1k
cpd pd 0 5f

xdut vdd 0 clk fire pd sample strobe connect capture clock_phases

* loads: switch drivers, 15 comparators with wire, 5 flip-flops
csample sample 0 300f
cstrobe strobe 0 300f
cconnect connect 0 300f
xff1 q1 qb1 capture 0 vdd vdd 0 sg13g2_dfrbp_1
xff2 q2 qb2 capture 0 vdd vdd 0 sg13g2_dfrbp_1
xff3 q3 qb3 capture 0 vdd vdd 0 sg13g2_dfrbp_1
xff4 q4 qb4 capture 0 vdd vdd 0 sg13g2_dfrbp_1
xff5 q5 qb5 capture 0 vdd vdd 0 sg13g2_dfrbp_1

.control
save v(vdd) v(clk) v(sample) v(strobe) v(connect) v(capture)
tran 2p 11.5n
let supply = v(vdd)[0]
let half = supply / 2

* period 4: hold starts at 9 ns, next rising edge at 10 ns
meas tran strobe_rise trig v(clk) val=$&half fall=4 targ v(strobe) val=$&half rise=3
meas tran sample_fall trig v(clk) val=$&half fall=4 targ v(sample) val=$&half fall=3
meas tran strobe_fall trig v(clk) val=$&half rise=5 targ v(strobe) val=$&half fall=3
meas tran connect_fall_time when v(connect)=$&half fall=5
meas tran strobe_fall_time when v(strobe)=$&half fall=3
meas tran connect_rise_time when v(connect)=$&half rise=5
meas tran capture_fall trig v(clk) val=$&half fall=4 targ v(capture) val=$&half fall=4
meas tran capture_rise trig v(clk) val=$&half rise=5 targ v(capture) val=$&half rise=5

* no strobe or hold in the idle period 3, SAMPLE low in power-down
meas tran strobe_idle max v(strobe) from=6.8n to=8.6n
meas tran sample_idle min v(sample) from=6.8n to=8.6n
meas tran sample_pd max v(sample) from=0.2n to=1.4n
meas tran sample_release when v(sample)=$&half rise=1

let strobe_rise_ns = strobe_rise * 1e9
let sample_fall_ps = sample_fall * 1e12
let strobe_fall_ps = strobe_fall * 1e12
let connect_lead_ps = (strobe_fall_time - connect_fall_time) * 1e12
let connect_lag_ps = (connect_rise_time - strobe_fall_time) * 1e12
let capture_fall_ps = capture_fall * 1e12
let capture_rise_ps = capture_rise * 1e12
let strobe_idle_share = strobe_idle / supply
let sample_idle_share = sample_idle / supply
let sample_pd_share = sample_pd / supply
let sample_release_ns = sample_release * 1e9
echo "strobe_rise_ns = $&strobe_rise_ns"
echo "sample_fall_ps = $&sample_fall_ps"
echo "strobe_fall_ps = $&strobe_fall_ps"
echo "connect_lead_ps = $&connect_lead_ps"
echo "connect_lag_ps = $&connect_lag_ps"
echo "capture_fall_ps = $&capture_fall_ps"
echo "capture_rise_ps = $&capture_rise_ps"
echo "strobe_idle_share = $&strobe_idle_share"
echo "sample_idle_share = $&sample_idle_share"
echo "sample_pd_share = $&sample_pd_share"
echo "sample_release_ns = $&sample_release_ns"
.endc
.end
