# Residual drift of a floating cap_cmim array in simulation

With gmin at 1e-15 S, a floating node that joins 512 cap_cmim units still drifts at a rate proportional to its voltage (2.8 mV per 100 us at 0.86 V and 70 C, 0.6 mV at 0.19 V). The drift does not change with the time step, reltol, vntol or abstol, changes sign with the linear solver (KLU against SPARSE), and grows with the square of the number of units (4.3 uV for 64 units against 612 uV for 512). The same node with the capacitors alone, or with one large unit, holds its charge to within a few uV.

The drift is a numerical effect of the 55 mohm resistors of the kit's model, about 9 kS in parallel on one node, and not a leakage of the circuit. It disappears when the units are turned round so that the resistors sit on the driven bottom plates. The array keeps the top plate on PLUS, because that plate has the lower parasitic in the drawn array.

Both arrays have the same structure, so the drift acts like a small equal conductance on each top plate. The DAC benches judge the plates differentially and against partners at the same level, which removes most of it (the differential drift in dac_step is below 0.07 LSB per 10 us at every corner).
