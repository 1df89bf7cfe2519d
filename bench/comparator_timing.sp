comparator decision time with the real clock path and shifters
.param vbulk={vdd < 0.32 ? 0.72*vdd : (vdd > 0.4 ? 0.70*vdd : 0.55*vdd)}
.param lsb={2*vdd/1024}
.param half={vdd/2}
.param quarter={vdd/4}
.param eighth={vdd/8}
.param low={vdd/32}
.csparam vdd_value={vdd}
.csparam vddl_value={vddl}

* supplies
vcore VDD 0 {vdd}
vlogic VDDL 0 {vddl}

* bulk node
* VB starts at the balance point and floats on its decoupling, as with the pump switches open
xbulk VB 0 cap_cmim w=36.5u l=36.5u
.ic v(VB)={vbulk}

* clock path
* every decision, the msb included, gets one 6.25 us clock-high phase
vclock CLKS 0 pulse(0 {vddl} 6.249u 2n 2n 6.248u 12.5u)
rclock CLKS CLKR 1k
xgate CK CLKR VDDL VDDL 0 sg13g2_lgcp_1
xinverter CKB CLKR VDDL 0 sg13g2_inv_1

* inputs
* 0.5, 0.25, 0.03 and 0.01 LSB of each sign at VDD/2, then at VDD/4, VDD/8 and VDD/32
vinp INPS 0 pwl(
+ 0 {half+0.25*lsb} 12.6u {half+0.25*lsb} 12.7u {half-0.25*lsb} 25.1u {half-0.25*lsb} 25.2u {half+0.125*lsb} 37.6u {half+0.125*lsb}
+ 37.7u {half-0.125*lsb} 50.1u {half-0.125*lsb} 50.2u {half+0.015*lsb} 62.6u {half+0.015*lsb} 62.7u {half-0.015*lsb} 75.1u {half-0.015*lsb}
+ 75.2u {half+0.005*lsb} 87.6u {half+0.005*lsb} 87.7u {half-0.005*lsb} 100.1u {half-0.005*lsb} 100.2u {quarter+0.25*lsb} 112.6u {quarter+0.25*lsb}
+ 112.7u {quarter-0.25*lsb} 125.1u {quarter-0.25*lsb} 125.2u {quarter+0.125*lsb} 137.6u {quarter+0.125*lsb} 137.7u {quarter-0.125*lsb} 150.1u {quarter-0.125*lsb}
+ 150.2u {quarter+0.015*lsb} 162.6u {quarter+0.015*lsb} 162.7u {quarter-0.015*lsb} 175.1u {quarter-0.015*lsb} 175.2u {quarter+0.005*lsb} 187.6u {quarter+0.005*lsb}
+ 187.7u {quarter-0.005*lsb} 200.1u {quarter-0.005*lsb} 200.2u {eighth+0.25*lsb} 212.6u {eighth+0.25*lsb} 212.7u {eighth-0.25*lsb} 225.1u {eighth-0.25*lsb}
+ 225.2u {eighth+0.125*lsb} 237.6u {eighth+0.125*lsb} 237.7u {eighth-0.125*lsb} 250.1u {eighth-0.125*lsb} 250.2u {eighth+0.015*lsb} 262.6u {eighth+0.015*lsb}
+ 262.7u {eighth-0.015*lsb} 275.1u {eighth-0.015*lsb} 275.2u {eighth+0.005*lsb} 287.6u {eighth+0.005*lsb} 287.7u {eighth-0.005*lsb} 300.1u {eighth-0.005*lsb}
+ 300.2u {low+0.25*lsb} 312.6u {low+0.25*lsb} 312.7u {low-0.25*lsb} 325.1u {low-0.25*lsb} 325.2u {low+0.125*lsb} 337.6u {low+0.125*lsb}
+ 337.7u {low-0.125*lsb} 350.1u {low-0.125*lsb} 350.2u {low+0.015*lsb} 362.6u {low+0.015*lsb} 362.7u {low-0.015*lsb} 375.1u {low-0.015*lsb}
+ 375.2u {low+0.005*lsb} 387.6u {low+0.005*lsb} 387.7u {low-0.005*lsb})
vinn INNS 0 pwl(
+ 0 {half-0.25*lsb} 12.6u {half-0.25*lsb} 12.7u {half+0.25*lsb} 25.1u {half+0.25*lsb} 25.2u {half-0.125*lsb} 37.6u {half-0.125*lsb}
+ 37.7u {half+0.125*lsb} 50.1u {half+0.125*lsb} 50.2u {half-0.015*lsb} 62.6u {half-0.015*lsb} 62.7u {half+0.015*lsb} 75.1u {half+0.015*lsb}
+ 75.2u {half-0.005*lsb} 87.6u {half-0.005*lsb} 87.7u {half+0.005*lsb} 100.1u {half+0.005*lsb} 100.2u {quarter-0.25*lsb} 112.6u {quarter-0.25*lsb}
+ 112.7u {quarter+0.25*lsb} 125.1u {quarter+0.25*lsb} 125.2u {quarter-0.125*lsb} 137.6u {quarter-0.125*lsb} 137.7u {quarter+0.125*lsb} 150.1u {quarter+0.125*lsb}
+ 150.2u {quarter-0.015*lsb} 162.6u {quarter-0.015*lsb} 162.7u {quarter+0.015*lsb} 175.1u {quarter+0.015*lsb} 175.2u {quarter-0.005*lsb} 187.6u {quarter-0.005*lsb}
+ 187.7u {quarter+0.005*lsb} 200.1u {quarter+0.005*lsb} 200.2u {eighth-0.25*lsb} 212.6u {eighth-0.25*lsb} 212.7u {eighth+0.25*lsb} 225.1u {eighth+0.25*lsb}
+ 225.2u {eighth-0.125*lsb} 237.6u {eighth-0.125*lsb} 237.7u {eighth+0.125*lsb} 250.1u {eighth+0.125*lsb} 250.2u {eighth-0.015*lsb} 262.6u {eighth-0.015*lsb}
+ 262.7u {eighth+0.015*lsb} 275.1u {eighth+0.015*lsb} 275.2u {eighth-0.005*lsb} 287.6u {eighth-0.005*lsb} 287.7u {eighth+0.005*lsb} 300.1u {eighth+0.005*lsb}
+ 300.2u {low-0.25*lsb} 312.6u {low-0.25*lsb} 312.7u {low+0.25*lsb} 325.1u {low+0.25*lsb} 325.2u {low-0.125*lsb} 337.6u {low-0.125*lsb}
+ 337.7u {low+0.125*lsb} 350.1u {low+0.125*lsb} 350.2u {low-0.015*lsb} 362.6u {low-0.015*lsb} 362.7u {low+0.015*lsb} 375.1u {low+0.015*lsb}
+ 375.2u {low-0.005*lsb} 387.6u {low-0.005*lsb} 387.7u {low+0.005*lsb})
rinp INPS INP 10k
rinn INNS INN 10k
xarrayp INP 0 cap_cmim w=36.5u l=36.5u
xarrayn INN 0 cap_cmim w=36.5u l=36.5u

* comparator and shifters
xdut INP INN CK CKB OUTP OUTN VDD 0 VB comparator
xshiftp OUTP DECP VDD VDDL 0 VB level_up
xshiftn OUTN DECN VDD VDDL 0 VB level_up

* flip-flop d inputs
* each shifter is loaded with the two gates that the D pin of sg13g2_dfrbpq_1 drives (XN0 and XP1, 0.42u/0.13u),
* because the whole flip-flop stopped the kit's model at the first shifter edge into its D pin (ss_cold, 124.9 us)
xloadpn 0 DECP 0 0 sg13_lv_nmos w=0.42u l=0.13u
xloadpp VDDL DECP VDDL VDDL sg13_lv_pmos w=0.42u l=0.13u
xloadnn 0 DECN 0 0 sg13_lv_nmos w=0.42u l=0.13u
xloadnp VDDL DECN VDDL VDDL sg13_lv_pmos w=0.42u l=0.13u

.save v(CK) v(DECP) v(DECN) v(xdut.tail) v(VB)
.control
tran 5n 400.5u 0 20n
wrdata comparator_timing.txt v(CK) v(DECP) v(DECN) v(xdut.tail) v(VB)
setplot new
let rails = vector(2)
let rails[0] = $&vdd_value
let rails[1] = $&vddl_value
wrdata comparator_rails.txt rails
.endc
.end
