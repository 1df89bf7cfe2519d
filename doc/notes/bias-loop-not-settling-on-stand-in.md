# The bias loop does not settle on the stand-in at tt

bias_startup on the rebuilt partition model at tt, with the six mismatch samples, ran every sample to its 2.6 ms end without the replica holding its 8% band. The worst distance from VDD/2 in the last window was 46.47 to 46.72% of VDD (.ci/run on a clean clone, stand-in). On the kit's model the five ff_hot samples that ran to the end gave 45.5 to 45.8%, with VB at 0.62 to 0.65 VDD against a balance point of 0.70 VDD.

The Icarus loop bench settles at the replica's measured time constants, so the fault lies in the transistor loop. The cause has not been found. The next checks are the polarity of HIGH through the keeper shifter into bias_ctrl, the pump phases and selects on transistors, and the VMID refresh once a frame. At ff_hot the forward junction current into VB (about 0.5 nA) is known to exceed the fine pump (doc/notes/pmos-junction-edge-current.md).
