# Quiet-current rule below the logic's leakage at ff_hot

The dc frame fails when the logic rail draws too much current away from the clock edges, because a kit latch held at its balance point by a long time step conducts from rail to rail (105 uA on VDDL with a 0.5 us step). The rule first failed a frame whose current, averaged over any 1 us that keeps 100 ns clear of every clock edge, was above 1 uA. A single ff_hot frame on the kit's model (schematic with wire estimates, the centre of code 512) read 514 and failed that rule at 1.056 uA, with every flip-flop holding its state. The logic's own leakage at ff_hot (1.32 V, 70 C) is close to 1 uA, so a fixed limit cannot tell a held latch from leakage at that corner.

Fix: every run now measures the logic rail's static current while the logic is held in reset with both rails up, and a frame fails when its quiet current is more than 1 uA above that. The reset window is 1.5 to 1.95 us of the frame deck, after VDD has reached its level at 1 us and before reset is released at 2 us, so the reset did not have to move. The run fails when the window is missing from the run, when reset or either rail is off its level there, or when the current moves by more than 0.1 uA between the window's two halves. The current in reset is printed with every frame.

Run: `make dc-ff-hot-quiet` on 7f904ad (ff_hot, centre of code 512, extracted core, stand-in, 80 ns step) drew 828.81 nA in reset and 956.96 nA at most over 1 us away from the clock edges, 128 nA above it, so the frame met the rule that the fixed 1 uA limit would have failed, and passed its other checks (code 513).
