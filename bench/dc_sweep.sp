whole converter on transistors, 16 dc inputs at code centres
.include spice/core.spice
.include spice/sar_adc.spice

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

* clock and reset, 80 kHz with 10 ns edges
vclk clks 0 pulse(0 {vddl} 5u 10n 10n 6.24u 12.5u)
rclk clks clk 100
vrst rsts 0 pwl(0 0 10u 0 10.01u {vddl})
rrst rsts rst_n 1k

* inputs at the centres of codes 32, 96 ... 992, changed 20 us before each frame
.param h={vdd/1024}
vinps inps 0 pwl(0 {vdd/2-479.5*h}
+ 197.5u {vdd/2-479.5*h} 198.5u {vdd/2-415.5*h}
+ 397.5u {vdd/2-415.5*h} 398.5u {vdd/2-351.5*h}
+ 597.5u {vdd/2-351.5*h} 598.5u {vdd/2-287.5*h}
+ 797.5u {vdd/2-287.5*h} 798.5u {vdd/2-223.5*h}
+ 997.5u {vdd/2-223.5*h} 998.5u {vdd/2-159.5*h}
+ 1197.5u {vdd/2-159.5*h} 1198.5u {vdd/2-95.5*h}
+ 1397.5u {vdd/2-95.5*h} 1398.5u {vdd/2-31.5*h}
+ 1597.5u {vdd/2-31.5*h} 1598.5u {vdd/2+32.5*h}
+ 1797.5u {vdd/2+32.5*h} 1798.5u {vdd/2+96.5*h}
+ 1997.5u {vdd/2+96.5*h} 1998.5u {vdd/2+160.5*h}
+ 2197.5u {vdd/2+160.5*h} 2198.5u {vdd/2+224.5*h}
+ 2397.5u {vdd/2+224.5*h} 2398.5u {vdd/2+288.5*h}
+ 2597.5u {vdd/2+288.5*h} 2598.5u {vdd/2+352.5*h}
+ 2797.5u {vdd/2+352.5*h} 2798.5u {vdd/2+416.5*h}
+ 2997.5u {vdd/2+416.5*h} 2998.5u {vdd/2+480.5*h})
vinns inns 0 pwl(0 {vdd/2+479.5*h}
+ 197.5u {vdd/2+479.5*h} 198.5u {vdd/2+415.5*h}
+ 397.5u {vdd/2+415.5*h} 398.5u {vdd/2+351.5*h}
+ 597.5u {vdd/2+351.5*h} 598.5u {vdd/2+287.5*h}
+ 797.5u {vdd/2+287.5*h} 798.5u {vdd/2+223.5*h}
+ 997.5u {vdd/2+223.5*h} 998.5u {vdd/2+159.5*h}
+ 1197.5u {vdd/2+159.5*h} 1198.5u {vdd/2+95.5*h}
+ 1397.5u {vdd/2+95.5*h} 1398.5u {vdd/2+31.5*h}
+ 1597.5u {vdd/2+31.5*h} 1598.5u {vdd/2-32.5*h}
+ 1797.5u {vdd/2-32.5*h} 1798.5u {vdd/2-96.5*h}
+ 1997.5u {vdd/2-96.5*h} 1998.5u {vdd/2-160.5*h}
+ 2197.5u {vdd/2-160.5*h} 2198.5u {vdd/2-224.5*h}
+ 2397.5u {vdd/2-224.5*h} 2398.5u {vdd/2-288.5*h}
+ 2597.5u {vdd/2-288.5*h} 2598.5u {vdd/2-352.5*h}
+ 2797.5u {vdd/2-352.5*h} 2798.5u {vdd/2-416.5*h}
+ 2997.5u {vdd/2-416.5*h} 2998.5u {vdd/2-480.5*h})
rinp inps vinp 10k
rinn inns vinn 10k

* the bias loop starts near its balance point; only bias_startup shows start-up
.ic v(xadc.vb)={vdd/2}

.save v(vdd) v(vddl) v(clks) i(vdd) i(vddl) i(vclk) v(done)
.save v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
.save v(xadc.sample) v(xadc.ck_cmp) v(xadc.cmp_p) v(xadc.cmp_n) v(xadc.vrep) v(xadc.vb)

.tran 50n 3.2175m 0 0.5u
.control
set filetype=binary
run
write dc_sweep.raw
.endc
.end
