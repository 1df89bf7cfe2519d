# Timing run stops at ss_cold

comparator_timing at ss_cold stops at 197 us with "timestep too small", and ngspice names the node VB. That time falls in the VDD/4 decisions, after the six MSB decisions at VDD/2. The bench prints no figure at that corner. The cause has not been found yet. A likely lead is the latch sitting at its metastable point for microseconds while the bulk node, fed through 10 kOhm, takes the forward junction current of every PMOS on VB.
