bias_startup: core and bias_ctrl from a 100 us core supply ramp

* the run ends at the settling limit plus the window, since a later settle misses the row anyway
.param max_step=200n band=0.08 window=0.6m check_step=0.1m tstop=2.6m point_limit=520000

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

* frame start as sar_logic sends it, high through clock 0 of each frame and 0.3 ns late on the
* clock as a counter output decoded by one gate, with reset holding clock 0
vframe frame_source 0 pulse({vddl} 0 6.2503u 100p 100p 187.4999u 200u)
rframe frame_source frame_start 1k

* main comparator idle
vck ck_source 0 0
rck ck_source ck 1k
vckb ckb_source 0 {vddl}
rckb ckb_source ckb 1k
vinput input_source 0 pwl(0 0 100u {vdd/2})
rinp input_source inp 100k
rinn input_source inn 100k

* device under test
xcore inp inn ck ckb outp outn div_en mid_track pair_track pump_pre up_fine down_fine up_coarse down_coarse low vb vmid vrep vdd 0 core
xshift low low_logic vdd vddl 0 vb level_up
xctrl clk rst_n frame_start low_logic div_en mid_track pair_track pump_pre up_fine down_fine up_coarse down_coarse gear vddl 0 bias_ctrl

* next stages
xshiftp outp outp_logic vdd vddl 0 vb level_up
xshiftn outn outn_logic vdd vddl 0 vb level_up
cgear gear 0 2f

.csparam core={vdd}
.csparam band={band}
.csparam window={window}
.csparam check_step={check_step}
.csparam tstop={tstop}
.csparam max_step={max_step}
.csparam point_limit={point_limit}
.control
save v(vdd) v(vrep) v(vb) v(vmid) v(mid_track) v(clk) v(low_logic) v(xcore.xbias_ckb) v(xcore.xbias_o1) v(xcore.xbias_o2)

* the run ends once the replica has held its band for the window after its last exit, and fails
* once it has taken more time points than point_limit, which only a run grinding through an edge at
* tiny steps does
let check = 0.3m
stop after $&point_limit
stop when time > $&check
tran 50n $&tstop 0 $&max_step
while check < tstop
  if length(time) ge $&point_limit
    echo "point limit: $&point_limit time points before the end of the run"
    quit 1
  end
  let error = abs(v(vrep) - v(vdd)/2) / (v(vdd) + 1u)
  let outside = error gt band
  let last = vecmax(outside * time)
  let now = time[length(time) - 1]
  if now - last ge window
    break
  end
  let check = check + check_step
  delete all
  stop after $&point_limit
  stop when time > $&check
  resume
end
if length(time) ge $&point_limit
  echo "point limit: $&point_limit time points before the end of the run"
  quit 1
end
write bias_startup.raw v(vdd) v(vrep) v(vb) v(vmid) v(mid_track) v(clk) v(low_logic) v(xcore.xbias_ckb) v(xcore.xbias_o1) v(xcore.xbias_o2)
.endc
.end
