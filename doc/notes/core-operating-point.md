# Extracted core misses its operating point

On the extracted core, the operating point of core_decision failed through gmin and source stepping at tt and ss_cold, and ngspice fell back to a transient start without saying so in the figures. The initial conditions on VB and VMID were not held, so VB started at 0.177 V instead of 0.1925 V at tt and at 0.057 V instead of 0.216 V at ss_cold. The schematic converged.

More Newton iterations (itl1=1000) were enough at tt but not at ss_cold. A shunt of 1 Tohm from every node to ground (`.option rshunt=1e12`) gives a converged operating point at every corner with VB and VMID exactly at their initial values. It draws 0.3 pA from a node at 0.3 V, which moves the 2 pF on VB by about 4 uV over the 25 us run.

The deck also measures VB at time 0 and reports a miss if it is more than 1 mV from the balance point asked for, so a fallback start can no longer pass unnoticed.
