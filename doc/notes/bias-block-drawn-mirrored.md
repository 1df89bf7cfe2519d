# Bias loop's quiet nodes after the mirrored redraw

The bias comparator, its decision latch and its sampled pair are drawn mirrored about an axis of their own, with VSS shield columns between the axis nets, the switching twins, SREP and SMID, and VREP and VMID. In every channel each quiet track (VB, VMID, VREP, SREP, SMID) lies between two VSS shield tracks, the outer columns end with VSS, VB and VDD, and the divider, the VMID hold, the pumps and VB's capacitor sit in the top band, where the controls other than PUMP_PRE and PAIR_TRACK stay.

The extraction of that layout (signoff extract signoff/core.toml, C only) gives these couplings, in fF.

| Node | Total | VSS | Largest coupling to a switching net | Twin |
|---|---|---|---|---|
| SREP | 26.40 | 23.46 | D1 0.23, T 0.20, O2 0.13 | SMID 26.25, D2 0.23, T 0.20, O1 0.13 |
| D1 | 18.77 | 10.09 | O1 3.18, T 1.08, CKP 0.46 | D2 18.80, O2 3.18, T 1.14, CKP 0.51 |
| O1 | 39.04 | 14.07 | O2 8.55, S1 4.18, QL 3.96, CKB 0.92 | O2 39.93, S2 4.18, QH 3.86, CKB 0.73 |
| VB | about 281 | about 228 | CKB 1.40, pump nodes about 1.1 each, PUMP_PRE 0.10 | |
| VMID | about 108 | about 100 | TAP 0.88, fine pump nodes 0.10, MID_TRACK 0.02 | |

Before the redraw SMID took 6.1 fF from CKB, SREP 6.1 fF from O2, VB 6.3 fF from PUMP_PRE and VMID 19.8 fF from the divider's bottom node. The sampling capacitors stay at 20 fF, since the wiring that remains on SREP and SMID is almost all to VSS and adds to them. That drawing still left the clock inverters beside the tail on the axis, so O1 took 0.92 fF from the comparator's CKB and O2 0.73 fF, and three other couplings differed by more than 10% between the twins. Their causes and fix are in doc/notes/bias-pairs-uneven-after-mirroring.md.
