replica balance point against the bulk voltage
xreplica in out vdd 0 vb core_inv
vdd vdd 0 {vdd}
vin in 0 {vdd/2}
vb vb 0 0
.csparam core={vdd}
.control
dc vb 0 $&core 2m
let error = v(out) - $&core/2
meas dc vb0_v when error=0
let vb0_share = vb0_v/$&core
print vb0_share
.endc
.end
