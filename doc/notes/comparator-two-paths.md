# Comparator with an nmos and a pmos first stage

The comparator keeps its ports and its double-tail arrangement, but its first stage now has two paths that integrate side by side, and its latch rests low instead of high.

## Circuit

The pmos path is a cross-quad pair of 4 x 14u/0.2u with its tail switch (10u/0.2u) on CKN. It charges FP and FN from VSS onto about 110 fF of cap_cmim each until an n-heavy detector trips near 0.14 V (ss_cold). The nmos path is a cross-quad pair of 4 x 3u/1u with its tail switch on CKP. It discharges EP and EN from VDD onto about 47 fF each until a p-heavy detector trips. At ss_cold an nmos at VGS = VDD/2 carries about ten times the current per fF of gate of a pmos at VSG = VDD/2, so the nmos path decides the MSB, where the top plates sit at VDD/2, and the pmos path decides every later bit, where the common mode is VDD/4 or lower. Each detector drives a pmos lift on its own side of the latch, so whichever path fires first starts the latch.

The latch nodes LP and LN are held at VSS in reset. The first lift raises its node, and the cross-coupled nmos pair (6u/1u) pulls the other node down. The nmos regenerate with their gates rising towards VDD, where they are strong, while the old latch regenerated at its metastable point near VDD/2, where the pmos of a cross-coupled pair carry almost no current at ss_cold (comparator-latch-stall.md). Each output is the inverse of the losing node supplied from the winning node, so it stays low while both nodes rise together. Once an output is up, the detectors of the other side lose their pull-down and are pulled high, so the losing side's lifts turn off and no current flows for the rest of the phase.

Every clocked device is driven from core_inv (one on CK, two on CKB), and every pmos bulk is on VB.

| Device | Size | Reason |
|---|---|---|
| pmos pair | 4 x 14u/0.2u | current per fF of gate is highest at 0.2 um; the width sets the speed at VDD/4 |
| pmos integration capacitor | 8.5u x 8.5u cap_cmim, about 110 fF a side | charge to the trip, and so the noise at ff_hot |
| pmos tail switch | 10u/0.2u in two fingers | lifts the tail within 0.3 us at ss_cold, pays for the larger capacitor |
| nmos pair | 4 x 3u/1u | current per fF of gate is highest at 1 um (halo implant), MSB within the phase |
| nmos integration capacitor | 5.5u x 5.5u, about 47 fF a side | as above, with the 24u detector gate on the same node |
| lifts | 4 x 4u/0.2u | 2u lost 0.5 us at ss_cold |
| latch nmos | 2 x 6u/1u | must beat both lifts of a side at ff_hot, where both paths fire within 20 ns |

## Results

All runs are on the schematic with the kit's model. comparator_timing has 32 decisions (0.5, 0.25, 0.03 and 0.01 LSB of each sign at VDD/2, VDD/4, VDD/8 and VDD/32), each in one 6.25 us clock-high phase, through a kit clock gate and inverter and both shifters. decision_pct covers 0.5, 0.25 and 0.03 LSB.

| Corner | Slowest decision (us) | decision_pct | 0.01 LSB (us) | Tail dip (mV) | noise_uv | parasitic_pct |
|---|---|---|---|---|---|---|
| ss_cold | 6.18 (VDD/4, 0.03 LSB) | 98.96 | 6.27 at VDD/4, after the phase | 24.86 | 156.0 | 4.82 |
| tt | 0.166 (VDD/2) | 2.66 | 0.168 | 26.52 | 157.3 | 5.33 |
| ff_hot | 0.023 (VDD/2) | 0.37 | 0.024 | 24.18 | 168.5 | 6.00 |

The MSB at VDD/2 decides within 5.64 us at ss_cold. Every decision has the right sign at every corner. At ss_cold the two 0.01 LSB cases at VDD/4 decide 20 ns after the falling edge, so the logic reads them as 0, an error of 0.01 LSB. The noise of the nmos path at VDD/2 is 109, 127 and 166 uV (ss_cold, tt, ff_hot), and the printed figure is the pmos path at VDD/4. The margin at ff_hot is small (comparator-noise-at-ff-hot.md).

The input capacitance at mid rail is 44 fF a side in reset and 57 fF while evaluating (tt, small-signal). With 60 fF of route and array wiring, the top-plate parasitic is 4.8 to 6.0%, against 4%. The range rule with the measured p leaves (511/512)/(1 + p) at 0.952 (ss_cold), 0.948 (tt) and 0.942 (ff_hot) of full scale, above the end inputs at 0.9385 by 4.1 mV, 3.2 mV and 1.5 mV of offset at those corners, so a 3-sigma offset can still clip the end codes.

The pmos width on VB is 168 um, and its p+ area on VB is about 101 um2 by the kit's default junction areas (the first cut had 455 um and about 210 um2 by the same count). The pump rule's 20 um2 is not met. The kit puts most of the forward junction current on the gate edge, not on the area, so the bulk current is a better measure than the area (pmos-junction-edge-current.md).

## Offset

By the kit's mismatch parameters (sigma of VT is 2.2 mV um for the pmos and 3.9 mV um for the nmos over the root of one device's area), the pmos pair (5.6 um2 a side) gives 1.3 mV of input offset (1 sigma) and the nmos pair (6 um2 a side) 2.3 mV, so 3 sigma is about 4 and 7 mV. The two paths have their own offsets, so the MSB threshold and the threshold of every later bit differ by about 2.6 mV (1 sigma), 4.4 LSB at ss_cold. That difference is not removed by the line fit and acts like an error of the MSB capacitor, so the dc rows need it trimmed or the two paths merged into one.

## Power

At tt the comparator takes 0.46 pC from VDD a decision, leakage included (comparator_timing, 400 us, 32 decisions), 8.0 nW at 50,000 decisions a second. Without the lift release the losing side conducted for the rest of every phase, 16 pC a decision.
