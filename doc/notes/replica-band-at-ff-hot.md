# Replica outside its band at ff_hot on the redrawn core

With the bias comparator redrawn mirrored and VMID held on 8 pF, bias_startup on the extracted core (stand-in, mismatch sample 1) held the 8% band at tt (7.939%) and ss_cold (7.984%) and ended at 1.8 ms, but at ff_hot it ran to 2.6 ms without holding the band and ended 11.35% of VDD from VDD/2. VMID stepped by +0.23 to +0.26 mV at every refresh from 1.6 ms, and VREP kicked by 4.65% of VDD at the compare.

The cause is not found yet. At ff_hot a refresh step of 0.25 mV becomes about 11 mV at VREP through the replica's gain of about 45, 2.5% of VDD, and a fine pump step moves VREP by about 2.3% of VDD (10 fF against 2 pF on VB, replica gain 4.5). Together with the 4.65% kick, these use up most of the band. That sum is an estimate from those figures and has not been run apart. The fix is open: a smaller fine step at ff_hot, a refresh that lands closer, or a kick that settles before the compare.
