level shifter output on a 100 us core supply ramp, then toggling at 80 kHz
.param vbulk={vdd < 0.32 ? 0.72*vdd : (vdd > 0.4 ? 0.70*vdd : 0.55*vdd)}
.param tstop=250u
.csparam vdd_value={vdd}
.csparam vddl_value={vddl}
.csparam tstop={tstop}

* supplies
vcore vdd_source 0 pwl(0 0 100u {vdd})
rcore vdd_source VDD 10
ccore VDD 0 10n
vlogic vddl_source 0 {vddl}
rlogic vddl_source VDDL 10
clogic VDDL 0 10n

* supply current of the measured shifter
vsense_logic VDDL_DUT VDDL 0
vsense_core VDD_DUT VDD 0

* bulk bias
vbulk vb_source 0 pwl(0 0 100u {vbulk})
rbulk vb_source VB 10k
xbulk VB 0 cap_cmim w=36.5u l=36.5u

* inputs from the core rail, one low and one high through the ramp
* both toggle at 80 kHz once the rail is up
vselect_low select_low 0 pulse(0 1 125u 20n 20n 6.23u 12.5u)
vselect_high select_high 0 pulse(1 0 118.75u 20n 20n 6.23u 12.5u)
bdrive_low drive_low 0 v={v(VDD)*v(select_low)}
bdrive_high drive_high 0 v={v(VDD)*v(select_high)}
rdrive_low drive_low IN_LOW 4.7k
rdrive_high drive_high IN_HIGH 4.7k
rdrive_low_set drive_low IN_LOW_SET 4.7k
rdrive_high_set drive_high IN_HIGH_SET 4.7k

* shifters, a second pair starting from the other state
xshift_low IN_LOW OUT_LOW VDD_DUT VDDL_DUT 0 VB level_up
xshift_high IN_HIGH OUT_HIGH VDD VDDL 0 VB level_up
xshift_low_set IN_LOW_SET OUT_LOW_SET VDD VDDL 0 VB level_up
xshift_high_set IN_HIGH_SET OUT_HIGH_SET VDD VDDL 0 VB level_up

* flip-flop input loads
* the gate pair of the D input of sg13g2_dfrbpq_1, because the kit cell itself stops the kit's
* model at ss_cold (timestep too small at 137.5 us)
xload_low_n d_low OUT_LOW 0 0 sg13_lv_nmos w=0.42u l=0.13u
xload_low_p d_low OUT_LOW VDDL VDDL sg13_lv_pmos w=0.42u l=0.13u
cload_low d_low 0 1f
xload_high_n d_high OUT_HIGH 0 0 sg13_lv_nmos w=0.42u l=0.13u
xload_high_p d_high OUT_HIGH VDDL VDDL sg13_lv_pmos w=0.42u l=0.13u
cload_high d_high 0 1f
xload_low_set_n d_low_set OUT_LOW_SET 0 0 sg13_lv_nmos w=0.42u l=0.13u
xload_low_set_p d_low_set OUT_LOW_SET VDDL VDDL sg13_lv_pmos w=0.42u l=0.13u
cload_low_set d_low_set 0 1f
xload_high_set_n d_high_set OUT_HIGH_SET 0 0 sg13_lv_nmos w=0.42u l=0.13u
xload_high_set_p d_high_set OUT_HIGH_SET VDDL VDDL sg13_lv_pmos w=0.42u l=0.13u
cload_high_set d_high_set 0 1f

* each pair starts from one state, held only for the operating point, because the shifter holds
* either state at VDD = 0 and the operating point can otherwise land on its unstable balance point
.ic v(OUT_LOW)=0 v(OUT_HIGH)=0 v(OUT_LOW_SET)={vddl} v(OUT_HIGH_SET)={vddl}

.control
save v(VDD) v(VDDL) v(IN_LOW) v(OUT_LOW) v(IN_HIGH) v(OUT_HIGH) v(IN_LOW_SET) v(OUT_LOW_SET)
+ v(IN_HIGH_SET) v(OUT_HIGH_SET) i(vsense_logic) i(vsense_core)
tran 5n $&tstop 0 20n
wrdata level_up_ramp.txt v(VDD) v(VDDL) v(IN_LOW) v(OUT_LOW) v(IN_HIGH) v(OUT_HIGH) v(IN_LOW_SET) v(OUT_LOW_SET) v(IN_HIGH_SET) v(OUT_HIGH_SET) i(vsense_logic) i(vsense_core)
setplot new
let rails = vector(2)
let rails[0] = $&vdd_value
let rails[1] = $&vddl_value
wrdata level_up_rails.txt rails
.endc
.end
