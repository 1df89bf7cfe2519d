forward junction current into the pmos bulk node with every device on vb in its resting state
.param vbulk={vb_share*vdd}
.csparam vdd_value={vdd}

* supplies, one core source and one bulk source per group
vcore_comparator VDD_C 0 {vdd}
vcore_shifter VDD_S 0 {vdd}
vcore_replica VDD_R 0 {vdd}
vlogic VDDL 0 {vddl}
vbulk_comparator VB_C 0 {vbulk}
vbulk_shifter VB_S 0 {vbulk}
vbulk_replica VB_R 0 {vbulk}

* comparator in reset, its clock from the logic rail
vck CK 0 0
vckb CKB 0 {vddl}
vinp INP 0 {vdd/2}
vinn INN 0 {vdd/2}
xdut INP INN CK CKB OUTP OUTN VDD_C 0 VB_C comparator

* three shifters, inputs low
vlow LOW 0 0
xshiftp LOW DECP VDD_S VDDL 0 VB_S level_up
xshiftn LOW DECN VDD_S VDDL 0 VB_S level_up
xshifth LOW DECH VDD_S VDDL 0 VB_S level_up

* replica of eight units at vmid
vmid VMID 0 {vdd/2}
xrep1 VMID VREP VDD_R 0 VB_R core_inv
xrep2 VMID VREP VDD_R 0 VB_R core_inv
xrep3 VMID VREP VDD_R 0 VB_R core_inv
xrep4 VMID VREP VDD_R 0 VB_R core_inv
xrep5 VMID VREP VDD_R 0 VB_R core_inv
xrep6 VMID VREP VDD_R 0 VB_R core_inv
xrep7 VMID VREP VDD_R 0 VB_R core_inv
xrep8 VMID VREP VDD_R 0 VB_R core_inv

.control
op
let bulk_comparator = 1e9*i(vbulk_comparator)
let bulk_shifter = 1e9*i(vbulk_shifter)
let bulk_replica = 1e9*i(vbulk_replica)
let bulk = bulk_comparator + bulk_shifter + bulk_replica
let core_comparator = -1e9*i(vcore_comparator)
let core_shifter = -1e9*i(vcore_shifter)
let core_replica = -1e9*i(vcore_replica)
let core_nw = (core_comparator + core_shifter + core_replica)*$&vdd_value
print v(VREP)
echo "vb_comparator_na = $&bulk_comparator"
echo "vb_shifter_na = $&bulk_shifter"
echo "vb_replica_na = $&bulk_replica"
echo "vb_junction_na = $&bulk"
echo "core_comparator_na = $&core_comparator"
echo "core_shifter_na = $&core_shifter"
echo "core_replica_na = $&core_replica"
echo "core_power_nw = $&core_nw"
.endc
.end
