# Wide single fingers carry almost no current

A sg13_lv_pmos drawn as one 50 um finger (w=100u, ng=2) carried almost no tail current in the comparator at ss_cold, so the tail never charged and no decision was made. An operating point at ss_cold (VSG = 0.30 V, bulk at 0.72 VDD, drain at VSS) gives the figures below.

| Device | Current |
|---|---|
| w=20u, ng=1 | 19 nA |
| w=20u, ng=2 | 91 nA |
| w=100u, ng=2 | 0.6 nA |
| w=100u, ng=10 | 455 nA |

The first comparator's tail, one 20 um finger, therefore carried a fifth of the current of the same width in two fingers. Every wide device in the comparator is now drawn in fingers of 10 um or less.
