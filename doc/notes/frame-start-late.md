# First frame one clock late on transistors

In the dc_sweep frame runs at ff_hot, sar_logic on the kit's cells started its first frame one clock later than the RTL does: SAMPLE fell at 80 us instead of 67.5 us in five of the six frames that completed, and on time in the sixth, which ran with another ngspice option set. Reset is released at 10 us, while CLK is high. The RTL and the gate netlist in Icarus start clock 0 at the first rising edge after that release (tests/test_sar_logic.py).

A result that depends on the solver's options points to a race in the logic, at the release of reset or at the rising edge where the counter's flip-flop and its low-phase latch change together. The cause is not found yet. The frame measurement now places each frame by the end of its track phase, and the run lasts 232 us, so that a frame that starts one clock late is still measured whole.

In a later sign-off run one ff_hot frame ran to its end with no DONE strobe inside the 200 us that follow its track phase, so the sweep stopped there. That is the same kind of disagreement between the transistor-level sequencer and its RTL, and it is still open.
