# Bias loop in coarse gear through the first frame at ff_hot

In one dc run at ff_hot on the extracted core (centre of code 512, stand-in, 40 ns step, `make dc-ff-hot-quiet`), VB left the hold switch at its balance point, 317 mV, and VREP sat 0.64% of VDD above VDD/2 at the first decision (11.25 us). By the second decision (23.75 us) VREP stood 33.9% above VDD/2. Every decision of the frame then agreed, so bias_ctrl stayed in coarse gear, and VB climbed 3 to 6 mV a clock to 355 mV while VREP came down about 1.7% of VDD a clock, to 13.9% at the sixteenth decision. The frame failed its gear check at its first compare (42.5 us), where the replica was 30.06% from VDD/2. Its quiet logic current, 935.0 nA against 820.9 nA in reset, met the quiet-current rule, and its code was not read.

At tt the same bench moved VREP by 11% of VDD between the same two decisions, and the first decision reversed, so the loop was in fine gear from 11.25 us. The frame does not save VMID, so the run does not show what moved VREP at clock 1. The divider phase and MID_TRACK fall in that clock, and the drawn core couples MID_TRACK and the divider into VMID (doc/notes/core-coupling-into-bias-loop.md), which the replica multiplies by about 45. With a lead-in frame the loop would still have been in coarse gear at the next frame's first compare, because VREP was still 13.9% high and falling by 1.7% a clock at the end of this frame. This is extrapolated from this run, not measured.

First fix taken: the bias comparator and VMID redrawn as in the drawn core's review, item 2. The frame's gear and replica checks stay as they are.

## The same failure on the redrawn core

With the bias comparator redrawn, VB on 3.8 pF and VMID tracked through the coarse gear (design 5af57fa), `make dc-ff-hot-quiet` failed the same way: the frame was still in coarse gear at its first compare, its quiet logic current 955.01 nA against 828.82 nA in reset (met), 1,179 s of CPU at an 80 ns step. A study of the first 46 us with VMID, MID_TRACK and DIV_EN saved (the same deck cut at 46 us, tt and ff_hot, stand-in, extracted core) showed the cause. At ff_hot VMID was 5.47 mV at 0.5 us and 12.6 mV at 5 us, where the deck's `.ic` had set it to VDD/2: with both rails at zero the operating point failed gmin and source stepping, and ngspice's transient operating point, which the bench accepts because every storage cell is held in reset, does not keep an `.ic`. The replica's input was so far below VDD/2 that VREP sat at VDD, every decision asked for the same step, and VMID, pulled up through the refresh switch in each precharge phase, reached 223.9 mV only at 36 us; VREP came within 0.44% of VDD/2 at the third decision (36.25 us), still above it, so no decision reversed and the gear rule kept coarse gear through the first compare. At tt the operating point converged, VMID started at 174.7 mV, VREP was 3.88% below VDD/2 at the first decision, and GEAR fell at 11.25 us. The earlier run above did not save VMID, so whether it started the same way was not shown; the coupling named there was inferred, not measured.

Cause: the bench's start condition, not the loop. A chip starts VMID from VSS too, and that start-up is bias_startup's, where every corner and sample holds its band (signoff/pending); the dc frame is meant to start at the balance point.

Fix: bench/dc_frame.sp holds VMID at VDD/2 through an ideal switch released at 4 us with VB's, as it holds VB, instead of an `.ic`.
