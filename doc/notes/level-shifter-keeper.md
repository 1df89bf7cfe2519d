# Level shifter with a keeper on the mirror output

The level shifter is a Wilson current-mirror shifter with a keeper on its internal node. The input NMOS xpull pulls node A low while IN is high. While IN is low, the input inverter drives xpush, whose current passes through the cascode xcascode into the diode xdiode and is mirrored twice by xmirror onto A. The cascode has its gate on A, so the mirror turns itself off as A rises. An inverter on VDDL drives OUT from A.

The first cut had no other device on A. The mirror stops pulling about 0.5 V below VDDL and A then creeps up over microseconds, so the output inverter conducted from rail to rail after every falling input, and nothing held A while the core rail was down. On the supply ramp, when IN follows VDD, A crossed the inverter threshold at the rate of the leakage currents, and OUT spent 1.1 to 2.3 us between the rails (table below).

The keeper is a PMOS switch xkeep, gated by OUT, in series with a long PMOS xlimit whose gate is on the core rail. Once OUT falls, the keeper completes the rise of A and holds it at VDDL. Its current is about 70 nA at ss_cold, a quarter of xpull with IN at VDD, so a rising input still wins, and the keeper releases as soon as OUT rises. With VDD low, xlimit has the whole of VDDL as gate drive, so OUT is held low until the input side has enough current to set it. The shifter then changes state at a VDD of 0.17 to 0.28 V, where its currents are tens of nA, and OUT crosses the middle 80% of VDDL within 0.08 us. A high output is held at VDD = 0 only at ss_cold. At tt and ff_hot it falls within 0.02 us once VDD is down, because leakage pulls A up there. The limiter sits on the VDDL side of the switch, because its long channel on node A made every edge of A slower and costlier. The switch is 0.6 um wide so that it conducts before OUT has left its rail by 10%. With a minimum switch, a shifter released from a held high at tt took 2.4 us to cross.

A second cascode gated from the output stage was tried to finish the rise of A without a keeper, and was dropped (level-shifter-fast-cascode.md).

## Results

From `signoff sim bench/level_up.toml level_up_ramp --corner X` on the kit's model. The outputs are loaded with the gate pair of the D input of sg13g2_dfrbpq_1 (level-shifter-flip-flop-load.md). The ramp figures are the worst of two shifters, one with IN at 0 and one with IN following VDD, each started once with OUT low and once with OUT high (level-shifter-operating-point.md). An edge counts as clean when OUT passes between the 10% bands of the two rails within 0.5 us. Power is that of one shifter from both rails, with IN toggling at 80 kHz.

| Corner | Worst distance from a rail outside clean edges, started low / high | Longest time outside the 10% bands, started low / high | Rise delay | Fall delay | VDDL power | VDD power |
|---|---|---|---|---|---|---|
| tt | 6.3% / 6.3% | 0.042 us / 0.042 us | 12.6 ns | 21.8 ns | 3.92 nW | 0.10 nW |
| ss_cold | 4.9% / 8.7% | 0.059 us / 0.444 us | 51.8 ns | 343 ns | 4.92 nW | 0.06 nW |
| ff_hot | 7.1% / 7.1% | 0.079 us / 0.079 us | 6.0 ns | 6.0 ns | 19.07 nW | 1.25 nW |

The first cut on the same bench gave 49.4 to 49.9% (no clean edge), rise delays of 13.3, 125.9 and 7.2 ns, and 12.1, 42.3 and 29.5 nW at tt, ss_cold and ff_hot.

At tt the shifter takes 0.47 nW with IN low and 0.52 nW with IN high, and about 3.5 nW is switching. Each toggle cycle draws about 36 fC from VDDL: the charge of A, OUT and the flip-flop input, the recharge of the cascode node C through the mirror, and the crowbar current of the output inverter while A moves. Three shifters take about 12 nW at tt against the 3 nW of the power table, which assumed a toggle on every clock. At ff_hot the leakage of xpull (1 um wide) dominates, 11.5 nW with IN low and 19.6 nW with IN high.

The release of a held high at ss_cold takes 0.44 us, close to the 0.5 us allowed for an edge.
