comparator input-referred noise from .noise
* the first stage integrates its pair current on FP and FN until the trip inverters fire, so
* its noise is the pair's input-referred density weighted by sinc^2(pi f T) of that integration time T,
* with T and the trip level taken from a transient of the same comparator at this corner
.param vbulk={vdd < 0.32 ? 0.72*vdd : (vdd > 0.4 ? 0.70*vdd : 0.55*vdd)}
.param lsb={2*vdd/1024}
.csparam half_vdd={vdd/2}
.csparam half_vddl={vddl/2}

* supplies and bulk bias
vcore VDD 0 {vdd}
vlogic VDDL 0 {vddl}
vbulk VBS 0 {vbulk}
rbulk VBS VB 10k
xbulk VB 0 cap_cmim w=36.5u l=36.5u

* integration time at 0.01 LSB, common mode VDD/2
* the evaluation is held longer than the clock phase, so that a slow corner still yields its noise
vclock CLKS 0 pulse(0 {vddl} 1u 2n 2n 30u 60u)
rclock CLKS CLKR 1k
xbuffer CK CLKR VDDL 0 sg13g2_buf_1
xinverter CKB CLKR VDDL 0 sg13g2_inv_1
vinp INPS 0 {vdd/2+0.005*lsb}
vinn INNS 0 {vdd/2-0.005*lsb}
rinp INPS INP 10k
rinn INNS INN 10k
xarrayp INP 0 cap_cmim w=36.5u l=36.5u
xarrayn INN 0 cap_cmim w=36.5u l=36.5u
xdut INP INN CK CKB OUTP OUTN VDD 0 VB comparator
xshiftp OUTP DECP VDD VDDL 0 VB level_up
xshiftn OUTN DECN VDD VDDL 0 VB level_up

* first stage held at its evaluation point
* the integration nodes are pinned through noiseless transconductors, which scale gain and output noise alike
vevaluate CKE 0 {vddl}
vhold CKH 0 0
vcommon CM 0 {vdd/2}
vdiff NINP CM dc 0 ac 1
xnoise NINP CM CKE CKH NOUTP NOUTN VDD 0 VB comparator
vpin PIN 0 {vdd/8}
gpinp xnoise.fp PIN xnoise.fp PIN 1m
gpinn xnoise.fn PIN xnoise.fn PIN 1m

.control
save CK xdut.fp xdut.gp xdut.gn xnoise.fp xnoise.fn
tran 2n 30u
meas tran edge when v(CK)=$&half_vddl rise=1
meas tran tripp when v(xdut.gp)=$&half_vdd fall=1
meas tran tripn when v(xdut.gn)=$&half_vdd fall=1
let trip = min(tripp, tripn)
meas tran level find v(xdut.fp) at=trip
let integration = trip - edge
let pin = level/2
alter vpin dc = pin
op
print xnoise.fp xnoise.fn

delete all
noise v(xnoise.fp, xnoise.fn) vdiff dec 50 1 10g
setplot noise1
let x = pi*frequency*tran1.integration
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2*weight
let total = integ(density)
let noise = 1e6*sqrt(total[length(total)-1])
echo "estimate from .noise, white and flicker noise of the first stage over its integration time"
print tran1.integration tran1.level
echo "noise_uv = $&noise"
.endc
.end
