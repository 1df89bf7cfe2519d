# VMID too slow at start-up for the loop at ss_cold

With VB held on 3.8 pF, bias_startup at ss_cold on the extracted core (stand-in) held its band on neither of the first two mismatch samples by 2.6 ms: sample 1 ended 14.34% of VDD from VDD/2 and sample 2 12.28%, each settling to within about 4.5% only after 2.2 ms (bench/standin.py --bench bias_startup --sample 1 and --sample 2, attempt 2 in signoff/pending).

Cause: VMID starts from VSS on its 8 pF hold, and in fine gear it is refreshed in one phase a frame. At ss_cold each refresh took about two thirds of what was left (sample 1: -11.2, -3.3, -1.09, -0.35 and -0.14 mV from VDD/2 at the refreshes from 0.6 to 1.2 ms). The replica's input is VMID, so every millivolt that VMID still had to rise moved the VB at which VREP equals VMID by about 10 mV. Through the first millisecond the fine gear stepped VB down at about 1 mV a clock and VREP stayed 26 to 34% of VDD below VDD/2, because the target moved as fast as the pump. After 32 agreeing decisions the coarse gear came back at 1.21 ms, overshot to 28% above, and the fine pump took the next 0.6 ms to lift VB again with only 110 to 130 mV of VDD-VB to charge its 10 fF from.

Fix: while the loop is in coarse gear, bias_ctrl keeps the divider on and joins it to VMID in every precharge phase (DIV_EN = divider phase or GEAR, MID_TRACK = precharge and DIV_EN). VMID then follows the divider through the ramp and the coarse climb, and the fine gear starts with VMID at its level. The divider's current flows only in coarse gear, so the settled loop's power does not change. The loop bench checks the new divider timing: one phase in frame clock 1 in fine gear, one in every clock in coarse gear (rtl/tb_bias_ctrl.sv).
