core decision time at 0.5 LSB on the drawn core, level shifter load
.param vbulk={vdd < 0.32 ? 0.72*vdd : (vdd > 0.4 ? 0.70*vdd : 0.55*vdd)}
.param lsb={2*vdd/1024}
.param half={vdd/2}
.param quarter={vdd/4}
.csparam vbulk_value={vbulk}
.csparam vdd_value={vdd}
.csparam vddl_value={vddl}

* supplies
vcore VDD 0 {vdd}
vlogic VDDL 0 {vddl}

* without a shunt the extracted core's operating point failed and fell back to a transient start,
* which left VB 16 mV (tt) to 160 mV (ss_cold) away from its initial condition; 1 Tohm from every
* node draws 0.3 pA, which moves the 2 pF on VB by 4 uV over the run
.option rshunt=1e12

* bias generator held
* the pump switches stay open, so VB keeps its initial value on its own decoupling
* and the junction current moves it by well under a millivolt in this run
vhold HOLDS 0 0
rhold HOLDS HOLD 1k
.ic v(VB)={vbulk} v(VMID)={half}

* clocks
* complementary VDDL pulses with 2 ns edges through 1 kOhm, evaluation from 6.25, 18.75, 31.25 and 43.75 us
* the latch splits within a few ns, so the step is held at 0.5 ns: 20 ns at tt and 2 ns at ff_hot resolved the wrong way on the schematic
vclock CKS 0 pulse(0 {vddl} 6.249u 2n 2n 6.248u 12.5u)
vclockb CKBS 0 pulse({vddl} 0 6.249u 2n 2n 6.248u 12.5u)
rclock CKS CK 1k
rclockb CKBS CKB 1k

* inputs
* +0.5 LSB and -0.5 LSB differential at VDD/2, where the nmos path decides, then at VDD/4, where the pmos path does,
* each side from 10 kOhm with 2 pF
vinp INPS 0 pwl(0 {half+0.25*lsb} 12.6u {half+0.25*lsb} 12.7u {half-0.25*lsb} 25.1u {half-0.25*lsb}
+ 25.2u {quarter+0.25*lsb} 37.6u {quarter+0.25*lsb} 37.7u {quarter-0.25*lsb})
vinn INNS 0 pwl(0 {half-0.25*lsb} 12.6u {half-0.25*lsb} 12.7u {half+0.25*lsb} 25.1u {half+0.25*lsb}
+ 25.2u {quarter-0.25*lsb} 37.6u {quarter-0.25*lsb} 37.7u {quarter+0.25*lsb})
rinp INPS INP 10k
rinn INNS INN 10k
xarrayp INP 0 cap_cmim w=36.5u l=36.5u
xarrayn INN 0 cap_cmim w=36.5u l=36.5u

* core
xdut INP INN CK CKB OUTP OUTN HOLD HOLD HOLD HOLD HOLD HOLD HOLD HOLD LOW VB VMID VREP VDD 0 core

* shifters, each loaded with the two gates of a flip-flop's D input
* the shifter is no cell of the drawn core, so its schematic comes with the deck
.include $ROOT/spice/level_up.spice
.include $ROOT/spice/core_inv.spice
xshiftp OUTP DECP VDD VDDL 0 VB level_up
xshiftn OUTN DECN VDD VDDL 0 VB level_up
xloadpn 0 DECP 0 0 sg13_lv_nmos w=0.42u l=0.13u
xloadpp VDDL DECP VDDL VDDL sg13_lv_pmos w=0.42u l=0.13u
xloadnn 0 DECN 0 0 sg13_lv_nmos w=0.42u l=0.13u
xloadnp VDDL DECN VDDL VDDL sg13_lv_pmos w=0.42u l=0.13u

.save v(CK) v(DECP) v(DECN) v(VB)
.control
tran 0.2n 50u 0 0.5n
let threshold = vddl_value / 2

* edges and decisions
* a decision that never comes keeps the placeholder of 1 s and is reported as a miss
let fired_plus = 1
let fired_minus = 1
let fired_quarter_plus = 1
let fired_quarter_minus = 1
meas tran edge_plus when v(CK)=$&threshold rise=1
meas tran edge_minus when v(CK)=$&threshold rise=2
meas tran edge_quarter_plus when v(CK)=$&threshold rise=3
meas tran edge_quarter_minus when v(CK)=$&threshold rise=4
meas tran fired_plus when v(DECP)=$&threshold rise=1 td=6.2u
meas tran fired_minus when v(DECN)=$&threshold rise=1 td=18.7u
meas tran fired_quarter_plus when v(DECP)=$&threshold rise=1 td=31.2u
meas tran fired_quarter_minus when v(DECN)=$&threshold rise=1 td=43.7u
meas tran wrong_plus max v(DECN) from=6.3u to=12.4u
meas tran wrong_minus max v(DECP) from=18.8u to=24.9u
meas tran wrong_quarter_plus max v(DECN) from=31.3u to=37.4u
meas tran wrong_quarter_minus max v(DECP) from=43.8u to=49.9u
meas tran bulk_zero find v(VB) at=0

* a wrong output over half of VDDL, or a decision after the reset edge, counts as a miss
let nmos_path = max(fired_plus - edge_plus, fired_minus - edge_minus) * 1e6
let pmos_path = max(fired_quarter_plus - edge_quarter_plus, fired_quarter_minus - edge_quarter_minus) * 1e6
let decision = max(nmos_path, pmos_path)
if max(max(wrong_plus, wrong_minus), max(wrong_quarter_plus, wrong_quarter_minus)) > threshold
  echo wrong output fired: $&wrong_plus, $&wrong_minus, $&wrong_quarter_plus and $&wrong_quarter_minus V
  let decision = 1000
end
if fired_plus > 12.5e-6 or fired_minus > 25e-6 or fired_quarter_plus > 37.5e-6 or fired_quarter_minus > 50e-6
  echo no decision within the high phase
  let decision = 1000
end
if abs(bulk_zero - vbulk_value) > 1e-3
  echo VB started at $&bulk_zero V, not at the balance point
  let decision = 1000
end
* each path's own figure is printed only when both of its decisions came within their phases
if fired_plus < 12.5e-6 and fired_minus < 25e-6
  echo decision_msb_us = $&nmos_path
end
if fired_quarter_plus < 37.5e-6 and fired_quarter_minus < 50e-6
  echo decision_quarter_us = $&pmos_path
end
echo decision_us = $&decision
.endc
.end
