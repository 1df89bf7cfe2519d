# Comparator noise at 70 C on the low rail

comparator_noise misses its 170 uV limit at the three crossings at 70 C and VDD 0.30 V. The figure is the pmos path at VDD/4 in each case.

| Crossing | Integration time (ns) | Trip level (V) | noise_uv |
|---|---|---|---|
| ss, 0 C, 0.30 V | 3551 | 0.145 | 156.0 |
| ss, 70 C, 0.30 V | 302 | 0.131 | 200.9 |
| sf, 70 C, 0.30 V | 61 | 0.175 | 187.3 |
| fs, 70 C, 0.30 V | 41 | 0.139 | 208.4 |

At 0.30 V the input pair stays in weak inversion, so the noise charge integrated per unit of signal charge goes roughly with kT times UT, the square of the absolute temperature, and the noise voltage roughly with the temperature itself. From 0 C to 70 C that is a factor of 1.26, which takes 156 uV at ss to about 196 uV, close to the 200.9 uV measured. The lower trip level at 70 C probably adds the rest. The sign-off corners never put 70 C on the 0.30 V rail (ff_hot is at 0.45 V, where the pair is in moderate inversion), so the row does not see it.

Fix: open. Integration capacitors of about 110 fF x (208/170)², about 165 fF, would bring the worst crossing to the limit, at the cost of a longer decision at ss_cold, where decision_pct is already above 90%. The other route is a row on the noise at 70 C and 0.30 V with its own limit, once the noise budget is reworked for that case.
