# Bias loop in coarse gear through the first frame at ff_hot

In one dc run at ff_hot on the extracted core (centre of code 512, stand-in, 40 ns step, `make dc-ff-hot-quiet`), VB left the hold switch at its balance point, 317 mV, and VREP sat 0.64% of VDD above VDD/2 at the first decision (11.25 us). By the second decision (23.75 us) VREP stood 33.9% above VDD/2. Every decision of the frame then agreed, so bias_ctrl stayed in coarse gear, and VB climbed 3 to 6 mV a clock to 355 mV while VREP came down about 1.7% of VDD a clock, to 13.9% at the sixteenth decision. The frame failed its gear check at its first compare (42.5 us), where the replica was 30.06% from VDD/2. Its quiet logic current, 935.0 nA against 820.9 nA in reset, met the quiet-current rule, and its code was not read.

At tt the same bench moved VREP by 11% of VDD between the same two decisions, and the first decision reversed, so the loop was in fine gear from 11.25 us. The frame does not save VMID, so the run does not show what moved VREP at clock 1. The divider phase and MID_TRACK fall in that clock, and the drawn core couples MID_TRACK and the divider into VMID (doc/notes/core-coupling-into-bias-loop.md), which the replica multiplies by about 45. With a lead-in frame the loop would still have been in coarse gear at the next frame's first compare, because VREP was still 13.9% high and falling by 1.7% a clock at the end of this frame. This is extrapolated from this run, not measured.

Fix: the bias comparator and VMID redrawn as in the drawn core's review, item 2. The frame's gear and replica checks stay as they are.
