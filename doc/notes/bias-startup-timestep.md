# Bias start-up bench stops on a collapsed timestep

The first runs of the bias start-up bench (core, bias_ctrl netlist and a level shifter at tt) stopped within the first 60 us with "Timestep too small", blamed on whichever supply or clock node had a resistor in series (vdd, vddl, clk).

Three causes were separated. A 10 ohm supply resistor with no decoupling leaves a rail node of a few femtofarads, and a logic edge then needs a step below the simulator's floor, so each rail of the bench now has 10 nF behind its 10 ohm. A level shifter whose output node floats near mid-rail while VDD is still low on the ramp leaves bias_ctrl's input between the rails, so the shifter needs a latching output stage. The remaining stop comes at clock edges once VDD is above about 0.2 V, while the same bias_gen runs through when its controls are driven by 5 ns source edges, so the picosecond edges of the logic outputs on the switch gates are the suspect.

The last cause is the one in logic-timestep.md. With bias_ctrl replaced by bench sources of the same phases (5 ns or 30 ps edges), the core and shifter run the first 300 us of the ramp in 10 to 14 s at tt, while bias_ctrl's netlist alone stops at its own clock edges. The bench does not yet run to its end, so bias_startup has no figure.
