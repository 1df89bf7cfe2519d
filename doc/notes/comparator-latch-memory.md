# Floating latch sources repeated the last decision

An intermediate version kept the first cut's precharged latch and started each side by pulling its latch source (SP, SN) down. In reset only the latch nodes were precharged, so the source of the side that had won stayed near 0 V and the other near 0.2 V. At the next evaluation edge the node above the low source sagged first, 26 mV before any start signal, and a 0.03 LSB input of the other sign decided the same way as before at VDD/8 and VDD/32 (ss_cold, single decisions).

Resetting the sources to VDD removed it. The final latch rests at VSS and has no floating source.
