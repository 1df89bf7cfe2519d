# Level shifter keeper at a high logic rail

At ss, 0 C and VDD 0.30 V with VDDL at 1.32 V (the crossing ss_0c_030_132), level_up stops switching. In level_up_ramp every output falls to 0 after the supply ramp and stays there, and the first rising input at 125 us is not followed. In comparator_timing at the same crossing neither shifter output rises in any of the 32 clock phases, so no decision reaches the logic. At ss, 0 C and 0.30 V with VDDL at 1.08 V the same shifter switches with a rise delay of 52 ns.

The keeper's current limiter xlimit (0.15u/16u) has its gate on VDD, so its gate drive is VDDL - VDD and grows with the logic rail, while the input device xpull sees only VDD. Both were measured alone on the kit's model at ss and 0 C, with node A held at VDDL/2, the keeper switch on and the xpull gate at 0.30 V:

| VDDL (V) | xpull (nA) | keeper through xlimit (nA) |
|---|---|---|
| 1.08 | 202 | 72 |
| 1.20 | 212 | 128 |
| 1.32 | 221 | 199 |

At 1.32 V the keeper nearly matches the input device, and with the mirror's own leakage added A never falls through the output stage's threshold.

Fix: open. The limiter's current must stay well below that of xpull over the whole VDDL range at ss and 0 C, for example with a longer xlimit or a limiter whose gate drive does not follow VDDL, while the keeper still completes the rise of A within 0.5 us at ss_cold (level-shifter-keeper.md).
