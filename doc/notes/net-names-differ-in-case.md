# Net names that differ only in case short in SPICE

When bias_ctrl first took its frame start from sar_logic, its input port was FRAME_START and the register output that opens the divider phase was named frame_start. SystemVerilog keeps the two apart, so both Icarus benches passed on the RTL and on the gate netlist. ngspice reads names without case, and in the SPICE netlist the register output and the input port became one node.

On the logic power bench at tt the input sat at 0.36 V from 8 to 11 us, fought over by sar_logic's NOR gate and bias_ctrl's flip-flop, and bias_ctrl drew 108 uA averaged over that clock. DIV_EN and MID_TRACK never rose.

The register output is now divider_phase, and flow/spice_netlist.py stops with an error when two nets or ports of a block differ only in case.
