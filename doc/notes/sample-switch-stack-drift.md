# Sampling-switch stack drifts after it opens

After the stacked switch opens, the top plate keeps moving for the whole conversion, by about 12 uV per device of the stack over 125 us (about 0.4 mV for 32 devices, every corner, switch alone on an ideal 2 pF load). The first dac_step runs read this drift, together with the gmin discharge of the arrays, as a settling error above 1 LSB at tt.

The gate edge leaves channel charge on the internal nodes of the stack, and those nodes can only return to equilibrium through the off current of their neighbours, so the charge reaches the plate over a logarithmic time. A 100 ns gate edge reduces it by about a third and a 1 us edge by more than half, but the gate is driven by a logic cell. The drift is almost independent of the plate level (within 2% from 0.35 to 0.95 of VDD at tt), so it is common to both plates and drops out of the differential signal.

The benches now judge the plates differentially. dac_step fits a line to the settled difference and extrapolates it back to the 5 us point, and hold_droop compares each plate with a partner that holds the same level with no voltage across its switch.
