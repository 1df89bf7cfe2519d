# Timing bench stops at the first shifter edge into the kit flip-flop

comparator_timing stopped at ss_cold with "timestep too small" on the kit's model, at 124.87 us in one run and at 197 us in the first cut's run. ngspice named node vb both times, which hid the cause. A run that saved the shifter outputs shows DECN starting to rise at the stop (31 mV at 124.85 us), so the step collapses on the first 1.2 V edge into the D pin of sg13g2_dfrbpq_1. This is the stop at the edges of the kit's logic cells described in the tool notes. The clock gate (sg13g2_lgcp_1) and inverter (sg13g2_inv_1) on the clock path passed all of their edges.

Each shifter output is now loaded with the two gates that D drives inside the flip-flop (XN0 and XP1, 0.42u/0.13u, drains and sources on their rails), and the flip-flops are gone. The bench runs to its end at ss_cold, tt and ff_hot on the kit's model.
