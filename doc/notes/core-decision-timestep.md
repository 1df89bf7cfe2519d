# Core decision resolves the wrong way with long steps

The first core_decision deck ran its transient with a 20 ns maximum step, as bench/comparator_timing.sp does. On the schematic at tt it read +0.5 LSB as a low input and -0.5 LSB as a high one, with clean full-swing outputs on the wrong side both times.

The redesigned comparator splits its latch within a few ns of the first trip detector firing. At 6.35 us the nmos path had lifted LP 3.5 mV above LN, the right way, but a 20 ns step jumps over the whole split, and the integrator landed the latch on the other side. A 2 ns step was enough at tt, where halving it again moved the decision time by 0.7 ns, but not at ff_hot, where both paths fire within 20 ns of the edge. There the schematic still read +0.5 LSB as low with a 2 ns step, and decided the right way in 20.96, 21.25 and 21.35 ns with 1, 0.5 and 0.2 ns steps.

The deck now runs with a 0.5 ns maximum step, which takes about a minute of one thread for 25 us. Any other deck that carries this comparator needs a step of the same order around each evaluation edge, and a result that flips when the step is halved is a step artefact, not an offset.
