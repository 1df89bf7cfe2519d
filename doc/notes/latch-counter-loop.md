# Frame counter built from two latches in a loop

The smaller sar_logic first built its frame counter from two latches per bit, one open while CLK is low and one while it is high, each feeding the other through the incrementer. Yosys reported the pair as a logic loop. At each clock edge both latches are open for as long as the two cells' internal clock inverters disagree, so the count can pass through the incrementer more than once, and the margin is a single latch delay at every corner.

The high-phase latch is now a flip-flop on the rising edge (rtl/sar_logic.sv). The sequence of clocks is unchanged, including a reset released in either phase (tests/test_sar_logic.py on the RTL and the gate netlist), and the netlist is 996 MOS. The transistor-level run of sar_logic alone at tt still stops at 67.5 us, so this change is a timing fix and not the cure of logic-timestep.md.
