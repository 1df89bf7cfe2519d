# Standing current of the replica

The replica is eight core_inv units in parallel with their inputs at VMID (VDD/2) and their outputs at VREP, powered all the time. Each unit sits at its switching point, so the replica draws the crowbar current of eight inverters. An operating point on the kit's model with VB at the balance point gives:

| Case | Replica current (nA) | Replica power (nW) |
|---|---|---|
| tt, 0.35 V, 27 C | 91.6 | 32 |
| fs, 0.30 V, 70 C, VB at 0 | 293 | 88 |
| ff, 0.45 V, 70 C | 4265 | 1919 |

The power table of the architecture allows 1 nW for the replica at tt, and the whole converter 150 nW. The eight units were added so that VREP follows a step of VB in 35 us at ss_cold (replica-step-response.md), which multiplied the replica's current by eight.

Fix: open. The replica only needs to settle before VREP is sampled, so it can be powered by a VDDL-gated switch for a few clocks a frame, like the divider, as long as its settling at ss_cold (time constant 35 us) fits in that window. Longer channels in the replica units alone would move its balance point away from that of the core's logic, which it must match.
