logic_power: sar_logic and bias_ctrl on the logic rail over one frame

* With the default reltol, ngspice set flip-flops between clock edges in this deck, so it is
* tightened here.
.option reltol=1e-4

* rails, one a block
vsar vddl_sar 0 {vddl}
vbias vddl_bias 0 {vddl}

* clock and reset, 80 kHz, 100 ps edges from an on-chip clock buffer
vclk clk_source 0 pulse(0 {vddl} 5u 100p 100p 6.2499u 12.5u)
rclk clk_source clk 100
vreset reset_source 0 pwl(0 0 2u 0 2.01u {vddl})
rreset reset_source rst_n 1k

* comparator decisions of code 717, as the shifters send them
* Each decision comes 2 us into its compare clock and clears 0.2 us after the falling edge, when
* the comparator's reset has passed the shifter. The 5 ns edges through 1 kOhm are those of the
* shifter's output at tt.
vcmpp cmp_p_source 0 pwl(0 0 44.5u 0 44.505u {vddl} 48.95u {vddl} 48.955u 0 69.5u 0 69.505u {vddl}
+ 73.95u {vddl} 73.955u 0 82u 0 82.005u {vddl} 86.45u {vddl} 86.455u 0 119.5u 0 119.505u {vddl}
+ 123.95u {vddl} 123.955u 0 132u 0 132.005u {vddl} 136.45u {vddl} 136.455u 0 157u 0
+ 157.005u {vddl} 161.45u {vddl} 161.455u 0)
rcmpp cmp_p_source cmp_p 1k
vcmpn cmp_n_source 0 pwl(0 0 57u 0 57.005u {vddl} 61.45u {vddl} 61.455u 0 94.5u 0 94.505u {vddl}
+ 98.95u {vddl} 98.955u 0 107u 0 107.005u {vddl} 111.45u {vddl} 111.455u 0 144.5u 0
+ 144.505u {vddl} 148.95u {vddl} 148.955u 0)
rcmpn cmp_n_source cmp_n 1k

* bias decisions of a loop in its limit cycle
* The bias comparator settles 1.5625 us into each clock-high phase. Its first reversal, in clock 3,
* ends the coarse gear that reset starts.
vlow low_source 0 pwl(0 0 31.5625u 0 31.5675u {vddl} 44.0625u {vddl} 44.0675u 0 56.5625u 0
+ 56.5675u {vddl} 81.5625u {vddl} 81.5675u 0 94.0625u 0 94.0675u {vddl} 106.5625u {vddl}
+ 106.5675u 0 131.5625u 0 131.5675u {vddl} 156.5625u {vddl} 156.5675u 0 169.0625u 0
+ 169.0675u {vddl} 181.5625u {vddl} 181.5675u 0 194.0625u 0 194.0675u {vddl})
rlow low_source low_logic 1k

* blocks
xsar clk rst_n cmp_p cmp_n sample ck_cmp dac_p_8 dac_p_7 dac_p_6 dac_p_5 dac_p_4 dac_p_3 dac_p_2
+ dac_p_1 dac_p_0 dac_n_8 dac_n_7 dac_n_6 dac_n_5 dac_n_4 dac_n_3 dac_n_2 dac_n_1 dac_n_0 dout_9
+ dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 done frame_start vddl_sar 0 sar_logic
xbias clk rst_n frame_start low_logic div_en mid_track pair_track pump_pre up_fine down_fine up_coarse
+ down_coarse gear vddl_bias 0 bias_ctrl

* wire estimates at the logic inputs
cwcmpp cmp_p 0 2f
cwcmpn cmp_n 0 2f
cwlow low_logic 0 2f

* sar_logic loads
csample sample 0 2f
cck ck_cmp 0 2f
cdone done 0 2f
cframe frame_start 0 2f
cdacp8 dac_p_8 0 2f
cdacp7 dac_p_7 0 2f
cdacp6 dac_p_6 0 2f
cdacp5 dac_p_5 0 2f
cdacp4 dac_p_4 0 2f
cdacp3 dac_p_3 0 2f
cdacp2 dac_p_2 0 2f
cdacp1 dac_p_1 0 2f
cdacp0 dac_p_0 0 2f
cdacn8 dac_n_8 0 2f
cdacn7 dac_n_7 0 2f
cdacn6 dac_n_6 0 2f
cdacn5 dac_n_5 0 2f
cdacn4 dac_n_4 0 2f
cdacn3 dac_n_3 0 2f
cdacn2 dac_n_2 0 2f
cdacn1 dac_n_1 0 2f
cdacn0 dac_n_0 0 2f
cdout9 dout_9 0 2f
cdout8 dout_8 0 2f
cdout7 dout_7 0 2f
cdout6 dout_6 0 2f
cdout5 dout_5 0 2f
cdout4 dout_4 0 2f
cdout3 dout_3 0 2f
cdout2 dout_2 0 2f
cdout1 dout_1 0 2f
cdout0 dout_0 0 2f

* bias_ctrl loads
cdiv div_en 0 2f
cmid mid_track 0 2f
cpair pair_track 0 2f
cpre pump_pre 0 2f
cupfine up_fine 0 2f
cdownfine down_fine 0 2f
cupcoarse up_coarse 0 2f
cdowncoarse down_coarse 0 2f
cgear gear 0 2f

.control
set filetype=binary
save i(vsar) i(vbias) v(clk) v(ck_cmp) v(done) v(sample) v(frame_start) v(div_en) v(mid_track)
+ v(pump_pre) v(pair_track) v(up_fine) v(down_fine) v(up_coarse) v(down_coarse) v(gear)
+ v(dac_p_8) v(dac_p_7) v(dac_p_6) v(dac_p_5) v(dac_p_4) v(dac_p_3) v(dac_p_2) v(dac_p_1) v(dac_p_0)
+ v(dac_n_8) v(dac_n_7) v(dac_n_6) v(dac_n_5) v(dac_n_4) v(dac_n_3) v(dac_n_2) v(dac_n_1) v(dac_n_0)
+ v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0)
tran 10n 205u 0 20n
write logic_power.raw
.endc
.end
