bias comparator decision at 2 mV on the drawn core, through its sampled pair
.param vbulk={vdd < 0.32 ? 0.72*vdd : (vdd > 0.4 ? 0.70*vdd : 0.55*vdd)}
.param half={vdd/2}
.param step=2m
.csparam vdd_value={vdd}
.csparam vddl_value={vddl}
.csparam vbulk_value={vbulk}

* supplies
vcore VDD 0 {vdd}
vlogic VDDL 0 {vddl}

* 1 Tohm from every node, so that the operating point converges, as in core_decision
.option rshunt=1e12

* pumps held off
* the share switches stay open, so VB keeps its initial value on its own decoupling
vhold HOLDS 0 0
rhold HOLDS HOLD 1k
.ic v(VB)={vbulk} v(VMID)={half}

* clocks
* PUMP_PRE and PAIR_TRACK as bias_ctrl makes them, VDDL pulses with 2 ns edges through 1 kOhm, each
* rising 10 ns after the other has fallen; compares from 6.26, 18.76, 31.26, 43.76 and 56.26 us
vprecharge PRES 0 pulse(0 {vddl} 6.26u 2n 2n 6.228u 12.5u)
vtrack TRACKS 0 pulse({vddl} 0 6.248u 2n 2n 6.25u 12.5u)
rprecharge PRES PRE 1k
rtrack TRACKS TRACK 1k

* inputs
* VMID at VDD/2, VREP 2 mV below it for the first compare and then alternately above and below, so that
* every compare after the first has to move LOW; each changes 1 us into a track phase
* both come from 1 kOhm, against which the replica's output current moves VREP by microvolts
vmid MIDS 0 {half}
vrep REPS 0 pwl(0 {half-step} 13.5u {half-step} 13.6u {half+step} 26u {half+step} 26.1u {half-step}
+ 38.5u {half-step} 38.6u {half+step} 51u {half+step} 51.1u {half-step})
rmid MIDS VMID 1k
rrep REPS VREP 1k

* main comparator idle
vck CKS 0 0
vckb CKBS 0 {vddl}
rck CKS CK 1k
rckb CKBS CKB 1k
vinput INS 0 {half}
rinp INS INP 100k
rinn INS INN 100k

* core
xdut INP INN CK CKB OUTP OUTN HOLD HOLD TRACK PRE HOLD HOLD HOLD HOLD LOW VB VMID VREP VDD 0 core

* shifters, the bias decision's loaded with a buffer input, the comparator's with a flip-flop's D input
* the shifter is no cell of the drawn core, so its schematic comes with the deck
.include $ROOT/spice/level_up.spice
.include $ROOT/spice/core_inv.spice
xshift LOW LOWL VDD VDDL 0 VB level_up
xloadn 0 LOWL 0 0 sg13_lv_nmos w=0.42u l=0.13u
xloadp VDDL LOWL VDDL VDDL sg13_lv_pmos w=0.42u l=0.13u
xshiftp OUTP DECP VDD VDDL 0 VB level_up
xshiftn OUTN DECN VDD VDDL 0 VB level_up

.save v(PRE) v(LOWL) v(VB)
.control
tran 0.2n 62.5u 0 2n
let threshold = vddl_value / 2

* edges and decisions
* a decision that never comes keeps the placeholder of 1 s and is reported as a miss
let fired_up = 1
let fired_down = 1
let fired_up_second = 1
let fired_down_second = 1
meas tran edge_down when v(PRE)=$&threshold rise=2
meas tran edge_up when v(PRE)=$&threshold rise=3
meas tran edge_down_second when v(PRE)=$&threshold rise=4
meas tran edge_up_second when v(PRE)=$&threshold rise=5
meas tran end_down when v(PRE)=$&threshold fall=2
meas tran end_up when v(PRE)=$&threshold fall=3
meas tran end_down_second when v(PRE)=$&threshold fall=4
meas tran end_up_second when v(PRE)=$&threshold fall=5
meas tran fired_down when v(LOWL)=$&threshold fall=1 td=18.7u
meas tran fired_up when v(LOWL)=$&threshold rise=1 td=31.2u
meas tran fired_down_second when v(LOWL)=$&threshold fall=1 td=43.7u
meas tran fired_up_second when v(LOWL)=$&threshold rise=1 td=56.2u
meas tran first_held min v(LOWL) from=12.6u to=18.7u
meas tran down_held max v(LOWL) from=25.1u to=31.2u
meas tran up_held min v(LOWL) from=37.6u to=43.7u
meas tran down_second_held max v(LOWL) from=50.1u to=56.2u
meas tran bulk_zero find v(VB) at=0

* a decision after the end of its phase, or a LOW that moves in the reset phase, counts as a miss
let down = max(fired_down - edge_down, fired_down_second - edge_down_second) * 1e6
let up = max(fired_up - edge_up, fired_up_second - edge_up_second) * 1e6
let decision = max(down, up)
if fired_down > end_down or fired_up > end_up or fired_down_second > end_down_second or fired_up_second > end_up_second
  echo no decision within the precharge phase
  let decision = 1000
end
if min(first_held, up_held) < threshold or max(down_held, down_second_held) > threshold
  echo LOW moved in a reset phase: $&first_held, $&down_held, $&up_held and $&down_second_held V
  let decision = 1000
end
if abs(bulk_zero - vbulk_value) > 1e-3
  echo VB started at $&bulk_zero V, not at its initial condition
  let decision = 1000
end
echo decision_down_us = $&down
echo decision_up_us = $&up
echo decision_us = $&decision
.endc
.end
