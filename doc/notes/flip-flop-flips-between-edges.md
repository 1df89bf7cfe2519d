# A kit flip-flop changes state between clock edges

With the simulator's default charge tolerance, a sg13g2_dfrbpq_1 whose D input rises while CLK is low sets Q at that moment, 2.7 to 8.4 us before the next rising edge. The slave node moves from 0 to 0.85 V within one 0.4 ns step while the master's output is still at 0 V and the slave's pass gate is off, so no current in the circuit can move it. The Newton iteration lands on the other stable state of the slave latch, and the step is accepted.

The default chgtol of 1e-14 C is larger than the whole charge of a 2 fF node at 1.2 V, so the truncation-error control of the time step never looks at the cell's internal nodes. With chgtol at 1e-16 C the step is cut at the D edge and the flip-flop takes D only at the rising clock edge, with a clock-to-Q delay of 169 ps. The same flip appeared on the kit's model and on the rebuilt partition model, with a 20 ns or a 2 ns maximum step and with gear or trap. A reltol of 1e-4 removed it in some placements of the D edge and not in others, and it stops the operating point of the whole converter from converging.

The deck was bench/partition_check.sp at tt, with the D edge moved to five places within the low phase. Every bench that carries kit storage cells runs with `method=gear chgtol=1e-16 gmin=1e-15` (signoff/adc.toml). dc_sweep also fails a frame in which any logic output of the converter moves more than 100 ns after the last clock edge, so a flip of this kind cannot pass as a code.
