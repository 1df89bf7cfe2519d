# Default gmin discharges the capacitor arrays

With the simulator's default gmin of 1e-12 S, an array of 512 cap_cmim units loses charge at about 20 mV/ms at 0.1 V, although no device in it conducts. A single cap_cmim of the same area holds its charge.

Each cap_cmim unit has an internal node between its 55 mohm series resistor and its capacitor, and the simulator ties every node to ground through gmin. The 512 internal nodes of one array put 0.5 nS on the top plate, which is a 4 ms time constant against the 2 pF array and several LSB over a conversion.

The DAC benches run with gmin=1e-15 in their simulator options. The same option is needed by every bench that holds charge on a cap_cmim array, including the whole converter.
