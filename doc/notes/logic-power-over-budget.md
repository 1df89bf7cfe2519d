# The synchronous logic over its power budget

The first synchronous rewrite kept the shape of the first cut: a binary frame counter, six sequence flip-flops for SAMPLE, DONE and the enables of four clock gates, two of them over a decision store of 19 flip-flops, and a bias_ctrl of 12 flip-flops with a five-bit agree counter, a divider flag and two dlygate4sd3 delay cells. From the kit's Liberty at tt it came to 84.5 nW for sar_logic and 69.4 nW for bias_ctrl, and bias_ctrl measured 69.5 nW on the rebuilt partition model. Each flip-flop clocked every cycle costs 2.3 to 4.1 nW at 80 kHz (clock pin, output toggles and its share of the clock net) and 0.5 nW of leakage, so the 22 of them alone took about 60 nW.

The second version moves every sequence signal of sar_logic into the frame counter, which now counts in Gray code so that SAMPLE (one NOR gate) and DONE (one NOR gate) cannot glitch, decodes the clock gates' enables from the counter instead of registering them, and splits the decision store into three gated groups. bias_ctrl returns to the coarse gear after two whole frames without a reversal, which needs two flip-flops beside its frame counter instead of six, takes its pump selects straight from flip-flops with both outputs, uses dlygate4sd1 delay cells and counts its frames in Gray code. The Liberty budget fell to 75.7 nW and 46.8 nW, still above the 100 nW of the architecture's power table for the two blocks.

Measured on the rebuilt partition model at tt (1.2 V, 27 C, 80 kHz clock with 100 ps edges through 100 Ohm, 2 fF on every output, `method=gear chgtol=1e-16 gmin=1e-15`, 20 ns maximum step), the second version draws:

| Block | Liberty budget | Measured, one frame | Leakage, quiet low phase | Largest 1 us mean away from clock edges |
|---|---|---|---|---|
| sar_logic | 75.7 nW | 77.7 nW (77.6 nW at a 10 ns step) | 26.0 nW | 71 nA, at a comparator input edge (24 nA away from those) |
| bias_ctrl | 46.8 nW | 43.4 nW (43.7 nW at a 10 ns step) | 8.0 nW | 65 nA, at a HIGH input edge (26 nA away from those) |
| both | 122.5 nW | 121.1 nW | 34.0 nW | |

The two blocks miss the 100 nW of the power table by about a fifth. Leakage is 34 nW of it, most of it from 41 flip-flops at about 0.5 nW each, and the 12 flip-flops and five clock gates that see every clock take about 45 nW more. The remaining levers are outside these two netlists: a frame-start input from sar_logic would let bias_ctrl drop its own frame counter (about 11 nW), and the slower clock or shorter frame of the stretch plan scales the switching part.
