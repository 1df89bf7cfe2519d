# Long time steps across clock edges corrupt the kit's flip-flops

The first power runs of the rewritten sar_logic and bias_ctrl on the rebuilt partition model (tt, method=gear, default tolerances) went wrong in two ways. Each 20 ns run showed one clock-high phase in which VDDL drew a constant 24.2 uA, about 900 nW over the frame. In the sar_logic run it was the flip-flop of DAC_N[5], whose slave latch closed on 0 and then held its two storage nodes at 0.583 V and 0.591 V until the next edge, with the output stage conducting. Runs at 10 ns and with method=trap had no such phase, but the frame counter of bias_ctrl still skipped states (0111 became 1101 at a rising edge of CLK, which is not its clock edge), so its divider phase came after 12, 15 or 17 clocks depending on the run.

The cause was the time step, not the logic. At some clock edges ngspice crossed the 100 ps edge and the cells' whole response in one step of 0.37 to 0.88 ns, and the flip-flops came out of that step in states that no circuit takes: a latch at its balance point, or a slave that took the master's new data at the wrong edge. The same netlists are correct in Icarus, and every clock that was stepped finely draws the same charge in all runs.

This is the flip described in flip-flop-flips-between-edges.md: with the default chgtol of 1e-14 C the time-step control does not see the cells' internal nodes. With reltol=1e-4 (or trtol=1) the largest step across a clock edge fell to 29 ps (87 ps) and the frame counter ran through all 16 Gray states, but that note found reltol not to be a reliable cure. The logic power decks therefore run with `method=gear chgtol=1e-16 gmin=1e-15`, as the project's benches do, and each run is checked for its sequence (SAMPLE, ten compare clocks, DONE and two output bits of sar_logic; the divider phase every 16 clocks and the pump of each low phase of bias_ctrl) before its power is used.
