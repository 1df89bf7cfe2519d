bias_startup: core and bias_ctrl from a 100 us core supply ramp
.include spice/core.spice

.param tstop=3m

* supplies
vcore vdd_source 0 pwl(0 0 100u {vdd})
rcore vdd_source vdd 10
ccore vdd 0 10n
vlogic vddl_source 0 {vddl}
rlogic vddl_source vddl 10
clogic vddl 0 10n

* clock and reset
vclk clk_source 0 pulse(0 {vddl} 6.25u 100p 100p 6.2499u 12.5u)
rclk clk_source clk 100
vreset reset_source 0 pwl(0 0 5u 0 5.01u {vddl})
rreset reset_source rst_n 1k

* main comparator idle
vck ck_source 0 0
rck ck_source ck 1k
vckb ckb_source 0 {vddl}
rckb ckb_source ckb 1k
vinput input_source 0 pwl(0 0 100u {vdd/2})
rinp input_source inp 100k
rinn input_source inn 100k

* device under test
xcore inp inn ck ckb outp outn div_en mid_track pair_track pump_pre up_fine down_fine up_coarse down_coarse high vb vmid vrep vdd 0 core
xshift high high_logic vdd vddl 0 vb level_up
xctrl clk rst_n high_logic div_en mid_track pair_track pump_pre up_fine down_fine up_coarse down_coarse gear vddl 0 bias_ctrl

* next stages
xshiftp outp outp_logic vdd vddl 0 vb level_up
xshiftn outn outn_logic vdd vddl 0 vb level_up
cgear gear 0 2f

.csparam tstop={tstop}
.control
save v(vdd) v(vrep) v(vb) v(vmid) v(xcore.xbias.ckb) v(xcore.xbias.o1) v(xcore.xbias.o2)
tran 50n $&tstop 0 200n
write bias_startup.raw v(vdd) v(vrep) v(vb) v(vmid) v(xcore.xbias.ckb) v(xcore.xbias.o1) v(xcore.xbias.o2)
.endc
.end
