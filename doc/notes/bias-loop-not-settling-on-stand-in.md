# The bias loop does not settle on the stand-in at tt

bias_startup on the rebuilt partition model at tt, with the six mismatch samples, ran every sample to its 2.6 ms end without the replica holding its 8% band (.ci/run on a clean clone, stand-in: worst distance from VDD/2 in the last window 46.47 to 46.72% of VDD).

Runs of 0.8 and 1.4 ms at tt (nominal, samples 1 and 4, stand-in) with the pump selects, the gear and the sampled pair saved showed two faults.

1. The ramp made a false reversal. bias_ctrl took HIGH (VREP above VMID) and its step register resets to "up". While VDD ramps, the shifter holds its output at 0 and the bias comparator cannot decide, so the first decisions after reset read "down" and counted as a reversal: the gear left coarse at the first clock. VB then climbed in fine steps from 0.115 V until 32 agreeing decisions brought the coarse gear back at 0.61 ms, and the loop first entered its band at about 0.72 ms instead of about 0.2 ms.
2. The coarse gear came back in the band. After settling, the loop tracked a drift of VMID of up to 1 mV over 350 us (VMID leaks on its 1 pF between refreshes, and the refresh leaves it 0.2 to 0.4 mV below the tap). The replica's output moves about 45 times as much as VMID but only about 7 times as much as VB, so VB had to drift at about 0.33 mV a clock, against a fine step of 0.44 mV. The loop then made runs of up to 26 agreeing decisions (sample 1), and one run reached the coarse rule: one coarse step of 4.8 mV moved VREP by 34 mV, 9.7% of VDD, out of the band. Each such step restarts the 0.6 ms window.

Fix: the bias decision crosses to the logic rail as LOW (VREP below VMID), taken from the other node of the decision latch, so the shifter's 0 on the ramp reads as "up", agrees with the reset state and makes no reversal. The fine pump capacitors went from 5 fF to 10 fF (step 1/200 of VB), so the fine slew is about 2.5 times the drift; the limit cycle grows to about one fine step of VREP, 1.2 to 1.8% of VDD at a bulk gain of 5 to 7, inside the 3% that the band allots to it. The loop bench now has a balance point that wanders at the measured drift (rtl/tb_bias_ctrl.sv, +drift), and the gear slip that brings coarse back after 16 decisions is caught there.

Not fixed here: at ff_hot the forward junction current into VB (about 0.5 nA, doc/notes/pmos-junction-edge-current.md) still exceeds the fine pump, now 0.26 nA.
