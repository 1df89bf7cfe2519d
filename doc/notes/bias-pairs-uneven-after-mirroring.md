# Bias comparator's twins uneven after the mirrored redraw

After the bias block was drawn mirrored, `make layout` still showed three couplings that differed by more than 10% between the twins of the bias comparator.

| Pair | Net | First side | Second side |
|---|---|---|---|
| O1, O2 | decision latch, crossing (O1 to QH, O2 to QL) | 1.12 fF | 3.89 fF |
| O1, O2 | CKB | 0.92 fF | 0.73 fF |
| D1, D2 | CKP | 0.455 fF | 0.513 fF |
| SREP, SMID | own input (VREP, VMID) | 2.31 fF | 2.00 fF |

## Causes

1. The latch nodes O1 and O2 and the decision latch's QL and QH each reach the other half of the block (cross-coupled gates), so each pair needs two tracks in the same channel. The router gave them neighbouring tracks in the order O1 O2, free track, QL QH, so O2 lay two tracks from QL and O1 four tracks from QH.
2. The two clock inverters (PUMP_PRE to CKB, CKB to CKP) and the tail sat on the axis as single devices, whose drains are on their left. CKB and CKP therefore came down left of the axis and ran closer to the first twin.
3. VREP's track in the sampled pair's channel runs on past SMID to the replica. SMID's stubs, on tracks further from the row, crossed it, and crossed VMID as well, while SREP's stubs crossed only VREP.

## Fix

- Each crossing pair of the bias block lies on two neighbouring tracks between two VSS shield tracks (O1 O2, then QL QH). The stubs of the later pair then cross the earlier pair's tracks at mirrored places.
- Each clock inverter is split into two halves (0.3u and 3u each), one on each side of the axis with the right one mirrored, and the tail has two fingers with T in the middle.
- The sampled pair takes the quiet track nearest the row, so its stubs cross no other quiet track and VREP's and VMID's stubs cross it only at their own switches.

With these, every net of 0.1 fF or more reaches the two sides of each pair within 3.1% (O1 to QH against O2 to QL, 1.152 and 1.190 fF), and the layout target fails at more than 10%. Nets below 0.1 fF are left out of that limit, since 0.1 fF is under 0.5% of the wiring of the smallest twin (SREP, 22.4 fF).

A first version of the fix reused the name of the comparator's shield columns in the router and drew the core without them. The extraction then showed INP's coupling to VSS fall from 22.4 to 10.1 fF and CK's to INP rise from 0.02 to 3.6 fF, and core_decision missed at ss_cold (6.30 us) and decided the wrong way at ff_hot. The comparator's own couplings now differ from the earlier drawing by at most 0.9 fF, all of it to VSS from the longer columns.

## Runs

`make layout` (layout/coupling.py on the extraction of `signoff extract signoff/core.toml core`). The comparison with the earlier drawing was made on the two extractions' coupling lines.
