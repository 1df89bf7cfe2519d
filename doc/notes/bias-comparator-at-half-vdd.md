# Bias comparator stops deciding at VDD/2

At ss_cold the pmos-pair bias comparator (n-well at VSS) carried tens of picoamperes once SREP and SMID sat near VDD/2, 0.15 V of gate drive on a 0.30 V rail, so no decision came within the precharge phase and the coarse pump ran VB to VSS (doc/notes/core-coupling-into-bias-loop.md). It is now a double-tail comparator: an nmos pair on a clocked tail discharges two precharged drains, and the first drain to fall lifts its latch node from VSS through a pmos in series with a stop on the other node, while cross-coupled nmos pull the other node down. The losing side carries no current once the latch has split, and O1 and O2 still rest low in reset, so the decision latch holds LOW through the reset phase as before.
