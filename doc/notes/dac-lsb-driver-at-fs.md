# Smallest DAC drivers at fs

At fs, dac_step fails its restore check because the smallest bottom plates never come within 0.1 LSB of VDD during the 50 us track phase. Every other plate is back within 2.8 us.

| Crossing | bp0 short of VDD (LSB) | bp1 short of VDD (LSB) |
|---|---|---|
| fs, 0 C, 0.30 V | 0.102 | 0.041 |
| fs, 70 C, 0.30 V | 0.445 | 0.190 |

Each plate is held at VDD by its driver's PMOS (0.15 and 0.3 um wide for bits 0 and 1) against the off NMOS of the same driver (0.3u/0.13u, gate at 0 V). At fs the PMOS is slow and the NMOS fast, so the two settle at a divider short of VDD, worst at 70 C. The PMOS bulks of the drivers sit at VDD, so VB plays no part.

Weighted by their capacitors (1 and 2 units of 512), the short plates move a top plate by less than 0.01 LSB, and both sides move alike. The step errors, the parasitic and the hold droop at fs are met.

Fix: open. Either the two smallest PMOS are widened until they hold their plates within 0.1 LSB at fs and 70 C, or the restore check weighs each plate's error by its capacitance, which is what the top plate sees.
