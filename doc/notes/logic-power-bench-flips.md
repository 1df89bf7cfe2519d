# Flip-flops set between clock edges on the logic power bench

The logic power bench runs sar_logic and bias_ctrl alone on the rebuilt partition model, with the options of every bench that carries storage cells (`method=gear chgtol=1e-16 gmin=1e-15`) and a 20 ns maximum step. With those options alone, four of its runs at tt had a flip-flop change state away from any clock edge. Every one was at an edge of a decision input, while the flip-flop's clock was idle.

| Deck | What moved |
|---|---|
| decisions through three level_up shifters, first synchronous netlists | DOUT[3] and DOUT[2] came out 0, code 705 for 717 |
| decisions through three level_up shifters, DAC selects decoded from fewer counter bits | DAC_P[3], DAC_N[3] and DOUT[4] rose together in one 0.4 ns step at 74.0058 us, before the falling decision had reached the logic, code 733 |
| 5 ns decision edges through 1 kOhm, present netlists | DAC_N[2] rose at 123.9517 us, 0.2 us after its capturing edge, as CMP_P fell |
| same, each cell group on its own supply | the frame counter skipped a state between 142.5 and 155 us, so the frame had 9 compares |

No current in the circuit can set a flip-flop whose clock is idle, and a real flip-flop ignores its D input then. This is the state change of the note "A kit flip-flop changes state between clock edges", which chgtol=1e-16 did not remove in this deck.

With reltol tightened from its default of 1e-3 to 1e-4, the third deck ran its whole frame with 10 compares, code 717, no output moving more than 100 ns after a clock edge, and the divider phase in clock 1. The run took 1084 s of CPU, where the split-supply run with the default reltol took 658 s. The bench keeps reltol=1e-4, fails a run whose frame does not convert to 717 or whose outputs move away from the clock edges, and reports no figure from such a run.

The DAC selects were first decoded from only the counter bits that tell apart the states at which each group's gate opens. Their D inputs then followed the decision in clocks in which the gate stayed shut, which is where the second deck flipped. Each select is again decoded from the whole count, so a D input moves only in a clock in which its gate opens.
