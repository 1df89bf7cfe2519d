# Comparator with an nmos and a pmos first stage

The comparator keeps its ports and its double-tail arrangement, but its first stage has two paths that integrate side by side, and its latch rests low instead of high.

## Circuit

The pmos path is a cross-quad pair of 4 x 14u/0.2u with its tail switch (10u/0.2u) on CKN. It charges FP and FN from VSS onto about 110 fF of cap_cmim each until an n-heavy detector trips near 0.13 V (ss_cold). The nmos path is a cross-quad pair of 4 x 4u/1u with its tail switch on CKP. It discharges EP and EN from VDD onto about 31 fF each, plus the detector gate and the wiring of the drawn core, until a p-heavy detector trips. At ss_cold an nmos at VGS = VDD/2 carries about ten times the current per fF of gate of a pmos at VSG = VDD/2, so the nmos path decides the MSB, where the top plates sit at VDD/2, and the pmos path decides every later bit, where the common mode is VDD/4 or lower. Each detector drives a pmos lift on its own side of the latch, so whichever path fires first starts the latch.

The latch nodes LP and LN are held at VSS in reset. The first lift raises its node, and the cross-coupled nmos pair pulls the other node down. The nmos regenerate with their gates rising towards VDD, where they are strong, while a latch that regenerates near VDD/2 stalls at ss_cold, where the pmos of a cross-coupled pair carry almost no current (Comparator latch stalls near its metastable point). Each output is the inverse of the losing node supplied from the winning node, so it stays low while both nodes rise together. Once an output is up, the detectors of the other side lose their pull-down and are pulled high, so the losing side's lifts turn off and no current flows for the rest of the phase.

Every clocked device is driven from core_inv (one on CK, two on CKB), and every pmos bulk is on VB.

| Device | Size | Reason |
|---|---|---|
| pmos pair | 4 x 14u/0.2u, two fingers each | current per fF of gate is highest at 0.2 um, and the width sets the speed at VDD/4 |
| pmos integration capacitor | 8.5u x 8.5u cap_cmim, about 110 fF a side | charge to the trip, and so the noise at ff_hot |
| pmos tail switch | 10u/0.2u in two fingers | lifts the tail within 0.3 us at ss_cold |
| pmos-path detector | 5u/1u nmos, 0.75u/0.5u pmos | sets the trip level, which trades the speed at ss_cold against the noise at ff_hot |
| nmos pair | 4 x 4u/1u | current per fF of gate is highest at 1 um, and 9u a side raised the top-plate parasitic to 6.4% at ff_hot |
| nmos integration capacitor | 4.5u x 4.5u, about 31 fF a side | the drawn core adds about 44 fF of wiring on EP and EN |
| nmos-path lift gate inverter | 2u/0.5u nmos | pulls KPB and its drawn wiring down |
| lifts | 4 x 12u/0.2u | 4u decided 0.45 us later at ss_cold, 16u held the latch at ff_hot (Comparator latch held by its lifts at ff_hot) |
| latch nmos | 2 x 9u/0.5u | must beat both lifts of a side at ff_hot, where both paths fire within 20 ns |
| output pmos | 2 x 8u/0.2u | drives the shifter input and its drawn wiring |

## Drawn core

The comparator is drawn in five rows about a vertical axis (First drawn core decided 0.5 LSB the wrong way). From the bottom, they hold the two rows of the nmos quad, the integration capacitors with the nmos of the trip detectors beside them, and the two rows of the pmos quad. The latch nmos share the upper nmos row, and the lifts, the output pmos and the detector pmos share the lower pmos row, so the latch sits next to the capacitor band. FP and FN then span three rows and EP and EN four.

| Net | Wiring, fF |
|---|---|
| FP, FN | 36.7 |
| EP, EN | 44.5 |
| GP, GN | 23.1 |
| KPB, KNB | 26.3, 26.4 |
| LP, LN | 42.6, 42.7 |
| OUTP, OUTN | 31.4, 31.5 |
| INP, INN | 32.4, 32.6 |

These are the totals of the extracted capacitances on each net of the drawn core. Every twin net matches its partner within 0.3 fF.

## Results

comparator_timing has 32 decisions (0.5, 0.25, 0.03 and 0.01 LSB of each sign at VDD/2, VDD/4, VDD/8 and VDD/32), each in one 6.25 us clock-high phase, through a kit clock gate and inverter and both shifters. decision_pct covers 0.5, 0.25 and 0.03 LSB. comparator_noise is the estimate from .noise, and core_decision decides 0.5 LSB of each sign at VDD/2 and at VDD/4 on the extracted core. All runs use the kit's model.

| Corner | Slowest decision, schematic | decision_pct | Tail dip | noise_uv | MSB, extracted | VDD/4, extracted | parasitic_pct |
|---|---|---|---|---|---|---|---|
| ss_cold | 4.447 us (VDD/4, 0.03 LSB) | 71.15 | 27.21 mV | 162.38 | 4.928 us | 5.996 us | 4.824 |
| tt | 0.103 us (VDD/2) | 1.64 | 29.16 mV | 160.75 | 0.163 us | 0.120 us | 5.435 |
| ff_hot | 0.013 us (VDD/2) | 0.21 | 26.77 mV | 169.01 | 0.019 us | 0.013 us | 6.118 |

noise_uv is the figure of the comparator_noise row in the converter's configuration. The bench's own configuration, with other simulator options, gives 168.84 uV at ff_hot. Every 0.01 LSB decision is also made within its phase (4.496 us at ss_cold at VDD/4). The MSB at VDD/2 decides in 3.02 us at ss_cold on the schematic.

The drawn core is slower than the schematic, because its wiring adds about 37 fF to the 110 fF capacitors on FP and FN and loads every node of the latch. At ss_cold the pmos path decides 0.5 LSB at VDD/4 in 5.996 us on the extracted core, 96% of its phase, against 4.32 us on the schematic, and the nmos path decides the MSB in 4.928 us against 2.86 us. The noise at ff_hot is 1 uV under its limit. Both margins are set by the pmos-path detector. A 6u detector decided 0.15 us sooner on the extracted core but gave 169.91 uV, and with a 4u detector a short deck on the same extracted netlist decided 0.2 us later. More margin on both needs less wiring on FP, GP, LP and OUTP.

The top-plate parasitic with the measured p leaves (511/512)/(1 + p) at 0.952 (ss_cold), 0.947 (tt) and 0.941 (ff_hot) of full scale, above the end inputs at 0.9385 by 4.1 mV, 2.8 mV and 0.9 mV of offset at those corners, so a 3-sigma offset can clip the end codes.

The pmos width on VB is 213 um (168 um before the lifts, outputs and detectors were widened), and its p+ area and forward junction current on VB grow in proportion. The pump rule's 20 um2 is not met (Forward junction current on VB scales with width).

## Offset

By the kit's mismatch parameters (sigma of VT is 2.2 mV um for the pmos and 3.9 mV um for the nmos over the root of one device's area), the pmos pair (5.6 um2 a side) gives 1.3 mV of input offset (1 sigma) and the nmos pair (8 um2 a side) 2.0 mV, so 3 sigma is about 4 and 6 mV. The two paths have their own offsets, so the MSB threshold and the threshold of every later bit differ by about 2.4 mV (1 sigma), 4.0 LSB at ss_cold. That difference is not removed by the line fit and acts like an error of the MSB capacitor, so the dc rows need it trimmed or the two paths merged into one.

## Power

The first version of this comparator took 0.46 pC from VDD a decision at tt, leakage included (comparator_timing, 400 us, 32 decisions), 8.0 nW at 50,000 decisions a second. That figure has not been measured again since the lifts, the latch and the outputs were widened. Without the lift release the losing side conducted for the rest of every phase, 16 pC a decision.
