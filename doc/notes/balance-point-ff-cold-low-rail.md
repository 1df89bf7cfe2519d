# Balance point at ff, 0 C and 0.30 V

replica_balance at ff, 0 C, VDD 0.30 V gives a balance point of 0.088 V, 0.2945 VDD, below the design window of 0.4 to 0.85 VDD by 0.105 VDD (32 mV). At ff, 70 C and 0.30 V the review's run gave 0.46 VDD, and at ff, 0 C and 0.45 V the crossings give 0.523 VDD. Cold and low on the rail, the PMOS is at its weakest against the NMOS of any crossing, so it needs the most forward bias.

The balance point itself is reached, and the comparator, the shifter and the replica meet their figures with VB there: the comparator decides within 0.18 us (decision_pct 2.81), the replica's time constant is 0.56 us, and the forward bias of the PMOS junctions is 0.21 V at 0 C, so their current stays small.

Fix: open. A wider PMOS in core_inv would lift this balance point, but it would most likely also push ss_70c_030_108 (now 0.828 VDD) above 0.85 VDD, so the 0.4 to 0.85 window cannot hold at both crossings with one width. The lower end of the window could instead be set at each corner by the junction current that it allows.
