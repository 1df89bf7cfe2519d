# Icarus leaves a genvar expression on a port unknown

In the generate loops of sar_logic, a clock gate whose enable was written as `clock_index == 4'd13 - j` simulated as unknown in Icarus, so no decision latch ever opened and the RTL bench failed on every DAC bit, while Yosys synthesized the same loop correctly and the gate-level run converted. The constant is now a localparam of the loop body (`localparam logic [3:0] CLOCK = 4'(13 - j)`) and the port compares against it, which both tools read the same way.
