vmid refresh: bias generator with ideal switch controls and a continuous loop on VB

* the divider is on for the whole frame-start clock, MID_TRACK for its high phase, as bias_ctrl drives them
* the twelfth frame's refresh is measured, because the hold starts from 0 V (the .ic on VMID does not
* reach the capacitor's own node) and with 8 pF takes several refreshes to reach its level
.param period=12.5u frame={16*period} measured={12*frame}
vdd vdd 0 {vdd}
vprecharge precharge 0 pulse(0 1.2 0.1u 1n 1n 6.1u {period})
vshare share 0 pulse(0 1.2 6.35u 1n 1n 6.1u {period})
vmid mid_track 0 pulse(0 1.2 0.1u 1n 1n 6.1u {frame})
vdivider div_en 0 pulse(0 1.2 {frame-6.2u} 1n 1n 12.5u {frame})
xbias div_en mid_track share precharge 0 0 0 0 low vb vmid vrep vdd 0 bias_gen

* the pumps are idle; a transconductance on VB stands in for the loop, so VREP sits near VMID
gloop 0 vb value={2e-8*(v(vrep)-v(vmid))}
cvb vb 0 1p
.ic v(vmid)={vdd/2} v(vb)={0.55*vdd}

.csparam measured={measured}
.tran 20n {measured+20u} 0 100n uic

.control
run
let hold_time = measured - 0.2u
let kick_end = measured + 1u
let refreshed_time = measured + 6.1u
let after_time = measured + 7u
let floating_time = measured - 6.3u
meas tran vmid_hold find v(vmid) at=$&hold_time
meas tran vmid_low min v(vmid) from=$&measured to=$&kick_end
meas tran vmid_high max v(vmid) from=$&measured to=$&kick_end
meas tran vmid_refreshed find v(vmid) at=$&refreshed_time
meas tran vmid_after find v(vmid) at=$&after_time
meas tran tap_floating find v(xbias.tap) at=$&floating_time
meas tran vdd_level find v(vdd) at=$&measured
let refresh_step_mv = 1000*(vmid_refreshed - vmid_hold)
let refresh_kick_mv = 1000*max(abs(vmid_low - vmid_hold), abs(vmid_high - vmid_hold))
let turnoff_step_mv = 1000*(vmid_after - vmid_refreshed)
let tap_floating_share = tap_floating/vdd_level
print refresh_step_mv refresh_kick_mv turnoff_step_mv tap_floating_share
.endc
.end
