partition check: one kit flip-flop fed by a level shifter, on either partition model
.param vbulk={vdd < 0.32 ? 0.72*vdd : (vdd > 0.4 ? 0.70*vdd : 0.55*vdd)}
.csparam half_vddl={vddl/2}

* supplies and bulk
vcore vdd 0 {vdd}
vlogic vddl 0 {vddl}
vbulk vb_source 0 {vbulk}
rbulk vb_source vb 10k
cbulk vb 0 2p

* clock, reset and data
vclock clock_source 0 pulse(0 {vddl} 10u 100p 100p 6.2499u 12.5u)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 2u 0 2.01u {vddl})
rreset reset_source rst_n 1k
vdata data_source 0 pwl(0 0 17u 0 17.1u {vdd} 42u {vdd} 42.1u 0)
rdata data_source data 10k

* device under test and its load
xshift data d vdd vddl 0 vb level_up
xflop q clk d rst_n vddl 0 sg13g2_dfrbpq_1
xload q_b q vddl 0 sg13g2_inv_1

.control
tran 10n 60u 0 20n
meas tran delay_rise trig v(clk) val=$&half_vddl rise=2 targ v(q) val=$&half_vddl rise=1
meas tran delay_fall trig v(clk) val=$&half_vddl rise=4 targ v(q) val=$&half_vddl fall=1
meas tran charge_rise integ i(vlogic) from=22.49u to=34.99u
meas tran charge_fall integ i(vlogic) from=47.49u to=59.99u
meas tran leak avg i(vlogic) from=52u to=56u
let delay_rise_ps = 1e12*delay_rise
let delay_fall_ps = 1e12*delay_fall
let charge_rise_fc = -1e15*charge_rise
let charge_fall_fc = -1e15*charge_fall
let leakage_na = -1e9*leak
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "charge_rise_fc = $&charge_rise_fc"
echo "charge_fall_fc = $&charge_fall_fc"
echo "leakage_na = $&leakage_na"
.endc
.end
