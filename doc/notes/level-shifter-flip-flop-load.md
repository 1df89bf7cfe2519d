# Kit flip-flop load stops the shifter bench at ss_cold

The ramp bench was first loaded with one sg13g2_dfrbpq_1 per shifter, D on OUT, its clock held high. On the kit's model it ran at tt and ff_hot but stopped with "timestep too small" at ss_cold, at 137.5 us in the toggling stretch, and at 0.69 us in a version that brought VDDL up at the start. ngspice named node vdd both times. This is the stop at the edges of the kit's logic cells described in the tool notes.

The bench now loads each output with the gate pair that D drives inside sg13g2_dfrbpq_1, an sg13_lv_nmos and an sg13_lv_pmos of 0.42 um by 0.13 um on VDDL, with 1 fF on their drains. It runs at every corner on the kit's model. The D pin's charge is the same, and the flip-flop's own crowbar current is drawn from VDDL outside the measured shifter in both versions.
