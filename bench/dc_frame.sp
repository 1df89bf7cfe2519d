whole converter on transistors, one frame for each dc input from the release of reset

xadc vinp vinn clk rst_n dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 done vdd vddl 0 sar_adc

* rails and loads
* The rails rise during reset, VDDL first and then VDD, as on the chip, so the operating point is
* the trivial one at zero supply; with both rails up it does not converge at every input
* (doc/notes/dc-frame-operating-point.md).
vdd vdd 0 pwl(0 0 0.5u 0 1u {vdd})
vddl vddl 0 pwl(0 0 0.5u {vddl})
xload9 dout_9_b dout_9 vddl 0 sg13g2_inv_1
xload8 dout_8_b dout_8 vddl 0 sg13g2_inv_1
xload7 dout_7_b dout_7 vddl 0 sg13g2_inv_1
xload6 dout_6_b dout_6 vddl 0 sg13g2_inv_1
xload5 dout_5_b dout_5 vddl 0 sg13g2_inv_1
xload4 dout_4_b dout_4 vddl 0 sg13g2_inv_1
xload3 dout_3_b dout_3 vddl 0 sg13g2_inv_1
xload2 dout_2_b dout_2 vddl 0 sg13g2_inv_1
xload1 dout_1_b dout_1 vddl 0 sg13g2_inv_1
xload0 dout_0_b dout_0 vddl 0 sg13g2_inv_1
xloaddone done_b done vddl 0 sg13g2_inv_1

* clock and reset, 80 kHz, 100 ps edges from an on-chip clock buffer
vclk clks 0 pulse(0 {vddl} 5u 100p 100p 6.2499u 12.5u)
rclk clks clk 100
vrst rsts 0 pwl(0 0 2u 0 2.01u {vddl})
rrst rsts rst_n 1k
crst rst_n 0 10f

* input at the centre of each frame's code, through the source impedance and pad load
* the sources vinps and vinns step at the start of each frame and are written by bench/dc_sweep.py
rinp inps vinp 10k
rinn inns vinn 10k
cinp vinp 0 1p
cinn vinn 0 1p

* the bias loop starts at the balance point found by the sweep; only bias_startup shows start-up.
* An ideal switch holds VB there while the rails rise, since the rail steps couple into VB through
* its n-well junctions and the pump switches, and opens at 4 us, 1 us before the first clock edge.
vhold hold 0 {vb0}
shold hold xadc.vb release 0 hold_switch
vrelease release 0 pwl(0 1 4u 1 4.01u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
* VMID is held at VDD/2 by a second such switch, released with VB's. An .ic alone was lost at
* ff_hot, where the operating point at zero supply fell back to a transient operating point: VMID
* started at 5 mV, and the loop spent the whole first frame in coarse gear pulling it up
* (doc/notes/bias-loop-coarse-through-first-frame-at-ff-hot.md).
vmidhold midhold 0 {vdd/2}
smidhold midhold xadc.vmid release 0 hold_switch

.save v(vdd) v(vddl) v(clks) i(vdd) i(vddl) i(vclk) v(done)
.save v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
.save v(xadc.sample) v(xadc.ck_cmp) v(xadc.cmp_p) v(xadc.cmp_n) v(xadc.vrep) v(xadc.vb) v(clk)
.save v(rst_n) v(xadc.gear)
.save v(xadc.dac_p_8) v(xadc.dac_p_7) v(xadc.dac_p_6) v(xadc.dac_p_5) v(xadc.dac_p_4) v(xadc.dac_p_3) v(xadc.dac_p_2) v(xadc.dac_p_1) v(xadc.dac_p_0)
.save v(xadc.dac_n_8) v(xadc.dac_n_7) v(xadc.dac_n_6) v(xadc.dac_n_5) v(xadc.dac_n_4) v(xadc.dac_n_3) v(xadc.dac_n_2) v(xadc.dac_n_1) v(xadc.dac_n_0)

.tran 50n {stop} 0 {max_step}
.csparam point_limit={point_limit}
.control
set filetype=binary

* a run that needs more time points than this is grinding through an edge at tiny steps, so it
* ends there as a failed run instead of running on
stop after $&point_limit
run
if length(time) ge $&point_limit
  echo "point limit: $&point_limit time points before the end of the run"
  quit 1
end
write frame.raw
.endc
.end
