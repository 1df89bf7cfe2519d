# Zero-delay kit cells race the flip-flops in Icarus

The rewritten bias_ctrl places kit cells by name (clock buffer, phase generator, clock gates and the two flip-flops with both outputs), so its RTL bench reads the kit's Verilog cells, which carry no delay once their specify blocks are left out. The first loop runs on the RTL reported a coarse step after the first reversal without 32 agreeing decisions and an uncharged share, although the logic has no such path.

At the falling edge the share phase rose through the inverter, NOR gate, delay cell and NOR gate in zero time, within the same time step and ahead of the nonblocking update of the gear and decision flip-flops, so the old gear selected a coarse pump for an instant. The same kind of race exists in the gate netlist wherever a clock gate closes at the edge that moves its enable.

tests/kit_cells.py now writes a copy of the kit's Verilog cells for both benches in which every flip-flop output has a delay of 0.2 ns and every delay cell 0.4 ns, about the clock-to-output delay and the delay cell with its two NOR gates at tt. The circuit orders these events the same way. With the delays in place the loop bench is clean on the RTL and on the gate netlist, and a mutant whose precharge phase is CLK itself still fails on overlaps.
