# Level shifter operating point on its balance point at VDD = 0

At ss_cold the shifter with a keeper holds either state while the core rail is down. In the first runs of the ramp bench, the operating point at ss_cold, taken with VDD at 0 V, put both outputs at 0.87 V with VDDL at 1.08 V. That is the unstable balance point of the keeper loop. The currents at VDD = 0 are leakage currents of a few pA, so the simulation needed 26 us to leave it, and the bench reported OUT 39% away from a rail.

No real latch rests on its balance point. The bench sets each output by .ic for the operating point only and then releases it, one pair with OUT low and one with OUT high. A version that brought VDDL up from 0 V in 1 us settled every output low without help, but it stopped on the kit's flip-flop (level-shifter-flip-flop-load.md) and does not match the chip, where VDDL is up long before VDD.

Started high, OUT falls within 0.02 us at tt and ff_hot, where leakage pulls A up, and rises again cleanly on the shifter whose IN follows VDD. At ss_cold it holds high until the input side sets it, at a VDD of 0.16 V with IN low, and then crosses in 0.44 us.
