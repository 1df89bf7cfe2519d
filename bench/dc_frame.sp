whole converter on transistors, a lead-in frame and then one frame for each dc input

xadc vinp vinn clk rst_n dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 done vdd vddl 0 sar_adc

* rails and loads
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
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

* the bias loop starts at the balance point found by the sweep; only bias_startup shows start-up
.ic v(xadc.vb)={vb0} v(xadc.vmid)={vdd/2}

* the held capacitors of the bias loop float at dc, so the operating point at ss_cold converges
* only with their charge given: the pumps precharged and the sampled pair at VMID
.ic v(xadc.xcore.xbias.fu)={vdd} v(xadc.xcore.xbias.cu)={vdd} v(xadc.xcore.xbias.fd)=0 v(xadc.xcore.xbias.cd)=0
.ic v(xadc.xcore.xbias.srep)={vdd/2} v(xadc.xcore.xbias.smid)={vdd/2}

* the shifters' keepers make their output stages bistable, so they start in the state of a low input
.ic v(xadc.xshiftp.a)={vddl} v(xadc.xshiftp.b)={vddl-0.4} v(xadc.xshiftp.k)={vddl} v(xadc.xshiftp.c)=0 v(xadc.xshiftp.inb)={vdd}
.ic v(xadc.xshiftn.a)={vddl} v(xadc.xshiftn.b)={vddl-0.4} v(xadc.xshiftn.k)={vddl} v(xadc.xshiftn.c)=0 v(xadc.xshiftn.inb)={vdd}
.ic v(xadc.xshiftb.a)={vddl} v(xadc.xshiftb.b)={vddl-0.4} v(xadc.xshiftb.k)={vddl} v(xadc.xshiftb.c)=0 v(xadc.xshiftb.inb)={vdd}

.save v(vdd) v(vddl) v(clks) i(vdd) i(vddl) i(vclk) v(done)
.save v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
.save v(xadc.sample) v(xadc.ck_cmp) v(xadc.cmp_p) v(xadc.cmp_n) v(xadc.vrep) v(xadc.vb) v(clk)
.save v(xadc.dac_p_8) v(xadc.dac_p_7) v(xadc.dac_p_6) v(xadc.dac_p_5) v(xadc.dac_p_4) v(xadc.dac_p_3) v(xadc.dac_p_2) v(xadc.dac_p_1) v(xadc.dac_p_0)
.save v(xadc.dac_n_8) v(xadc.dac_n_7) v(xadc.dac_n_6) v(xadc.dac_n_5) v(xadc.dac_n_4) v(xadc.dac_n_3) v(xadc.dac_n_2) v(xadc.dac_n_1) v(xadc.dac_n_0)

.tran 50n {stop} 0 {max_step}
.control
set filetype=binary
run
write frame.raw
.endc
.end
