comparator decision time with the real clock path and shifters
.param vbulk={vdd < 0.32 ? 0.72*vdd : (vdd > 0.4 ? 0.70*vdd : 0.55*vdd)}
.param lsb={2*vdd/1024}
.param half={vdd/2}
.param quarter={vdd/4}
.param eighth={vdd/8}
.param low={vdd/32}
.csparam vdd_value={vdd}
.csparam vddl_value={vddl}

* supplies and bulk bias
vcore VDD 0 {vdd}
vlogic VDDL 0 {vddl}
vbulk VBS 0 {vbulk}
rbulk VBS VB 10k
xbulk VB 0 cap_cmim w=36.5u l=36.5u

* clock path
* the msb phases are held high for 18.75 us, as the sequencer gives the first decision two clocks
vclock CLKS 0 pwl(
+ 0 0 6.249u 0 6.251u {vddl} 24.999u {vddl} 25.001u 0 31.249u 0 31.251u {vddl} 49.999u {vddl}
+ 50.001u 0 56.249u 0 56.251u {vddl} 74.999u {vddl} 75.001u 0 81.249u 0 81.251u {vddl} 99.999u {vddl}
+ 100.001u 0 106.249u 0 106.251u {vddl} 124.999u {vddl} 125.001u 0 131.249u 0 131.251u {vddl} 149.999u {vddl}
+ 150.001u 0 156.249u 0 156.251u {vddl} 162.499u {vddl} 162.501u 0 168.749u 0 168.751u {vddl} 174.999u {vddl}
+ 175.001u 0 181.249u 0 181.251u {vddl} 187.499u {vddl} 187.501u 0 193.749u 0 193.751u {vddl} 199.999u {vddl}
+ 200.001u 0 206.249u 0 206.251u {vddl} 212.499u {vddl} 212.501u 0 218.749u 0 218.751u {vddl} 224.999u {vddl}
+ 225.001u 0 231.249u 0 231.251u {vddl} 237.499u {vddl} 237.501u 0 243.749u 0 243.751u {vddl} 249.999u {vddl}
+ 250.001u 0 256.249u 0 256.251u {vddl} 262.499u {vddl} 262.501u 0 268.749u 0 268.751u {vddl} 274.999u {vddl}
+ 275.001u 0 281.249u 0 281.251u {vddl} 287.499u {vddl} 287.501u 0 293.749u 0 293.751u {vddl} 299.999u {vddl}
+ 300.001u 0 306.249u 0 306.251u {vddl} 312.499u {vddl} 312.501u 0 318.749u 0 318.751u {vddl} 324.999u {vddl}
+ 325.001u 0 331.249u 0 331.251u {vddl} 337.499u {vddl} 337.501u 0 343.749u 0 343.751u {vddl} 349.999u {vddl}
+ 350.001u 0 356.249u 0 356.251u {vddl} 362.499u {vddl} 362.501u 0 368.749u 0 368.751u {vddl} 374.999u {vddl}
+ 375.001u 0)
rclock CLKS CLKR 1k
xbuffer CK CLKR VDDL 0 sg13g2_buf_1
xinverter CKB CLKR VDDL 0 sg13g2_inv_1

* inputs, 0.25, 0.03 and 0.01 LSB of each sign at VDD/2, then at VDD/4, VDD/8 and VDD/32
vinp INPS 0 pwl(
+ 0 {half+0.125*lsb} 25.1u {half+0.125*lsb} 25.2u {half-0.125*lsb} 50.1u {half-0.125*lsb} 50.2u {half+0.015*lsb} 75.1u {half+0.015*lsb}
+ 75.2u {half-0.015*lsb} 100.1u {half-0.015*lsb} 100.2u {half+0.005*lsb} 125.1u {half+0.005*lsb} 125.2u {half-0.005*lsb} 150.1u {half-0.005*lsb}
+ 150.2u {quarter+0.125*lsb} 162.6u {quarter+0.125*lsb} 162.7u {quarter-0.125*lsb} 175.1u {quarter-0.125*lsb} 175.2u {quarter+0.015*lsb} 187.6u {quarter+0.015*lsb}
+ 187.7u {quarter-0.015*lsb} 200.1u {quarter-0.015*lsb} 200.2u {quarter+0.005*lsb} 212.6u {quarter+0.005*lsb} 212.7u {quarter-0.005*lsb} 225.1u {quarter-0.005*lsb}
+ 225.2u {eighth+0.125*lsb} 237.6u {eighth+0.125*lsb} 237.7u {eighth-0.125*lsb} 250.1u {eighth-0.125*lsb} 250.2u {eighth+0.015*lsb} 262.6u {eighth+0.015*lsb}
+ 262.7u {eighth-0.015*lsb} 275.1u {eighth-0.015*lsb} 275.2u {eighth+0.005*lsb} 287.6u {eighth+0.005*lsb} 287.7u {eighth-0.005*lsb} 300.1u {eighth-0.005*lsb}
+ 300.2u {low+0.125*lsb} 312.6u {low+0.125*lsb} 312.7u {low-0.125*lsb} 325.1u {low-0.125*lsb} 325.2u {low+0.015*lsb} 337.6u {low+0.015*lsb}
+ 337.7u {low-0.015*lsb} 350.1u {low-0.015*lsb} 350.2u {low+0.005*lsb} 362.6u {low+0.005*lsb} 362.7u {low-0.005*lsb})
vinn INNS 0 pwl(
+ 0 {half-0.125*lsb} 25.1u {half-0.125*lsb} 25.2u {half+0.125*lsb} 50.1u {half+0.125*lsb} 50.2u {half-0.015*lsb} 75.1u {half-0.015*lsb}
+ 75.2u {half+0.015*lsb} 100.1u {half+0.015*lsb} 100.2u {half-0.005*lsb} 125.1u {half-0.005*lsb} 125.2u {half+0.005*lsb} 150.1u {half+0.005*lsb}
+ 150.2u {quarter-0.125*lsb} 162.6u {quarter-0.125*lsb} 162.7u {quarter+0.125*lsb} 175.1u {quarter+0.125*lsb} 175.2u {quarter-0.015*lsb} 187.6u {quarter-0.015*lsb}
+ 187.7u {quarter+0.015*lsb} 200.1u {quarter+0.015*lsb} 200.2u {quarter-0.005*lsb} 212.6u {quarter-0.005*lsb} 212.7u {quarter+0.005*lsb} 225.1u {quarter+0.005*lsb}
+ 225.2u {eighth-0.125*lsb} 237.6u {eighth-0.125*lsb} 237.7u {eighth+0.125*lsb} 250.1u {eighth+0.125*lsb} 250.2u {eighth-0.015*lsb} 262.6u {eighth-0.015*lsb}
+ 262.7u {eighth+0.015*lsb} 275.1u {eighth+0.015*lsb} 275.2u {eighth-0.005*lsb} 287.6u {eighth-0.005*lsb} 287.7u {eighth+0.005*lsb} 300.1u {eighth+0.005*lsb}
+ 300.2u {low-0.125*lsb} 312.6u {low-0.125*lsb} 312.7u {low+0.125*lsb} 325.1u {low+0.125*lsb} 325.2u {low-0.015*lsb} 337.6u {low-0.015*lsb}
+ 337.7u {low+0.015*lsb} 350.1u {low+0.015*lsb} 350.2u {low-0.005*lsb} 362.6u {low-0.005*lsb} 362.7u {low+0.005*lsb})
rinp INPS INP 10k
rinn INNS INN 10k
xarrayp INP 0 cap_cmim w=36.5u l=36.5u
xarrayn INN 0 cap_cmim w=36.5u l=36.5u

* comparator, shifters and capture flip-flops
xdut INP INN CK CKB OUTP OUTN VDD 0 VB comparator
xshiftp OUTP DECP VDD VDDL 0 VB level_up
xshiftn OUTN DECN VDD VDDL 0 VB level_up
xcapturep QP QPN CKB DECP VDDL VDDL 0 sg13g2_dfrbp_1
xcapturen QN QNN CKB DECN VDDL VDDL 0 sg13g2_dfrbp_1

.save v(CK) v(DECP) v(DECN) v(xdut.tail)
.control
tran 5n 376u
wrdata comparator_timing.txt v(CK) v(DECP) v(DECN) v(xdut.tail)
setplot new
let rails = vector(2)
let rails[0] = $&vdd_value
let rails[1] = $&vddl_value
wrdata comparator_rails.txt rails
.endc
.end
