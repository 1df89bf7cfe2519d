comparator input-referred noise from .noise
* each path of the first stage integrates its pair current on its own capacitors until its trip detector fires, so
* its noise is the pair's input-referred density weighted by sinc^2(pi f T) of that integration time T,
* with T and the trip level taken from a transient of the same comparator at this corner.
* the nmos path decides the msb at VDD/2 and the pmos path every decision from VDD/4 down, where its ramp is slowest
* and its trip level lowest, so each path is taken at the common mode where it decides and the larger figure is printed
.param vbulk={vdd < 0.32 ? 0.72*vdd : (vdd > 0.4 ? 0.70*vdd : 0.55*vdd)}
.param lsb={2*vdd/1024}
.csparam half_vdd={vdd/2}
.csparam half_vddl={vddl/2}
.csparam vdd_value={vdd}

* supplies and bulk bias
vcore VDD 0 {vdd}
vlogic VDDL 0 {vddl}
vbulk VB 0 {vbulk}

* integration times at 0.01 LSB, common modes VDD/2 and VDD/4
* the evaluation is held longer than the clock phase, so that a slow corner still yields its noise
vclock CLKS 0 pulse(0 {vddl} 1u 2n 2n 30u 60u)
rclock CLKS CLKR 1k
xgate CK CLKR VDDL VDDL 0 sg13g2_lgcp_1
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
vinpq INPQS 0 {vdd/4+0.005*lsb}
vinnq INNQS 0 {vdd/4-0.005*lsb}
rinpq INPQS INPQ 10k
rinnq INNQS INNQ 10k
xarraypq INPQ 0 cap_cmim w=36.5u l=36.5u
xarraynq INNQ 0 cap_cmim w=36.5u l=36.5u
xdutq INPQ INNQ CK CKB OUTPQ OUTNQ VDD 0 VB comparator
xshiftpq OUTPQ DECPQ VDD VDDL 0 VB level_up
xshiftnq OUTNQ DECNQ VDD VDDL 0 VB level_up

* first stages held at their evaluation points
* the integration nodes are pinned through noiseless transconductors, which scale gain and output noise alike
vevaluate CKE 0 {vddl}
vhold CKH 0 0
vcommon CM 0 {vdd/2}
vdiff NINP CM dc 0 ac 1
xnoise NINP CM CKE CKH NOUTP NOUTN VDD 0 VB comparator
vcommonq CMQ 0 {vdd/4}
vdiffq NINPQ CMQ dc 0 ac 1
xnoiseq NINPQ CMQ CKE CKH NOUTPQ NOUTNQ VDD 0 VB comparator
vpin PIN 0 {vdd/8}
vpine PINE 0 {7*vdd/8}
gpinp xnoise.fp PIN xnoise.fp PIN 1m
gpinn xnoise.fn PIN xnoise.fn PIN 1m
gpinep xnoise.ep PINE xnoise.ep PINE 1m
gpinen xnoise.en PINE xnoise.en PINE 1m
gpinpq xnoiseq.fp PIN xnoiseq.fp PIN 1m
gpinnq xnoiseq.fn PIN xnoiseq.fn PIN 1m
gpinepq xnoiseq.ep PINE xnoiseq.ep PINE 1m
gpinenq xnoiseq.en PINE xnoiseq.en PINE 1m

.control
save CK xdut.fp xdut.ep xdut.gp xdut.gn xdut.kp xdut.kn xdutq.fp xdutq.ep xdutq.gp xdutq.gn xdutq.kp xdutq.kn
tran 2n 30u
meas tran edge when v(CK)=$&half_vddl rise=1
meas tran tripep when v(xdut.kp)=$&half_vdd rise=1
meas tran tripen when v(xdut.kn)=$&half_vdd rise=1
meas tran tripp when v(xdutq.gp)=$&half_vdd fall=1
meas tran tripn when v(xdutq.gn)=$&half_vdd fall=1
let tripe = min(tripep, tripen)
let trip = min(tripp, tripn)
meas tran levele find v(xdut.ep) at=tripe
meas tran level find v(xdutq.fp) at=trip
let integratione = tripe - edge
let integration = trip - edge

* each path must be the one that fires first at its common mode
meas tran otherp when v(xdut.gp)=$&half_vdd fall=1
meas tran othere when v(xdutq.kp)=$&half_vdd rise=1
let order = 1
if otherp < tripe
  let order = 0
end
if othere < trip
  let order = 0
end

alter vpin dc = level/2
alter vpine dc = ($&vdd_value + levele)/2
op

delete all
noise v(xnoise.ep, xnoise.en) vdiff dec 50 1 10g
setplot noise1
let x = pi*frequency*tran1.integratione
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2*weight
let total = integ(density)
let noisee = 1e6*sqrt(total[length(total)-1])

noise v(xnoiseq.fp, xnoiseq.fn) vdiffq dec 50 1 10g
setplot noise3
let x = pi*frequency*tran1.integration
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2*weight
let total = integ(density)
let noisep = 1e6*sqrt(total[length(total)-1])

let noise = noise1.noisee
if noisep > noise
  let noise = noisep
end
echo "estimate from .noise, white and flicker noise of the first stage over its integration time"
print tran1.integratione tran1.levele tran1.integration tran1.level
print noise1.noisee noisep
if tran1.order > 0
  echo "noise_uv = $&noise"
else
  echo "the nmos path does not fire first at VDD/2, or the pmos path not first at VDD/4, so no figure is given"
end
.endc
.end
