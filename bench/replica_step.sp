replica output following a step of the pmos bulk, with the sampled pair switch on
.param fine={vdd/400}
.param coarse={vdd/25}
* the replica takes about 120 us to follow at ss_cold, so each step is held for 1 ms there
.param hold={vdd < 0.32 ? 1m : 100u}
.param tstop={20u + 8*hold}
.csparam vdd_value={vdd}
.csparam half={vdd/2}
.csparam tstop={tstop}
.csparam hold={hold}

* supplies
vcore VDD 0 {vdd}
vlogic VDDL 0 {vddl}

* vmid held on its capacitor
vmid_source vmid_source 0 {vdd/2}
rmid vmid_source VMID 1meg
xcmid VMID 0 cap_cmim w=25.8u l=25.8u

* bulk at the balance point found below, then a step every hold
* fine up, back, fine down, back, then the same with the coarse step
vbase vb_base 0 0
vstep vb_step vb_base pwl(0 0
+ {20u} 0 {20u+10n} {fine} {20u+hold} {fine} {20u+hold+10n} 0
+ {20u+2*hold} 0 {20u+2*hold+10n} {-fine} {20u+3*hold} {-fine} {20u+3*hold+10n} 0
+ {20u+4*hold} 0 {20u+4*hold+10n} {coarse} {20u+5*hold} {coarse} {20u+5*hold+10n} 0
+ {20u+6*hold} 0 {20u+6*hold+10n} {-coarse} {20u+7*hold} {-coarse} {20u+7*hold+10n} 0)
rvb vb_step VB 100
xcvb VB 0 cap_cmim w=34.6u l=34.6u

* replica and its load while the pair tracks
xrep1 VMID VREP VDD 0 VB core_inv
xrep2 VMID VREP VDD 0 VB core_inv
xrep3 VMID VREP VDD 0 VB core_inv
xrep4 VMID VREP VDD 0 VB core_inv
xrep5 VMID VREP VDD 0 VB core_inv
xrep6 VMID VREP VDD 0 VB core_inv
xrep7 VMID VREP VDD 0 VB core_inv
xrep8 VMID VREP VDD 0 VB core_inv
cwrep VREP 0 1f $ wire estimate
vtrack track_source 0 {vddl}
rtrack track_source PAIR_TRACK 1k
xnsrep VREP PAIR_TRACK SREP 0 sg13_lv_nmos w=0.3u l=0.13u
xcsrep SREP 0 cap_cmim w=3.65u l=3.65u
cwsrep SREP 0 0.5f $ wire estimate
* input gate of the bias comparator, its tail off and its drain reset during the low phase
xgate 0 SREP 0 0 sg13_lv_pmos w=2u l=1u

.control
save v(VREP) v(VB)
dc vbase 0 $&vdd_value 1m
let vb0 = -1
meas dc vb0 when v(VREP)=$&half
let vb0_value = vb0
if vb0_value < 0
  echo replica_step: no balance point in the bulk sweep
  quit 1
end
set vb0_text = $&vb0_value
alter vbase = $vb0_text
tran 10n $&tstop 0 20n
wrdata replica_step.txt v(VB) v(VREP)
setplot new
let values = vector(3)
let values[0] = $&vdd_value
let values[1] = $vb0_text
let values[2] = $&hold
wrdata replica_step_bias.txt values
.endc
.end
