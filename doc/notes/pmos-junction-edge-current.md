# Forward junction current on VB scales with width

With VB floating on its 2 pF, comparator_timing shows VB rising by 23 mV over 400 us at ff_hot. At ss_cold and tt it ends within 3 mV of its start, and the spans printed as bulk_drift_mv (10 and 15 mV) are the kicks of the evaluation edges. The comparator alone puts about 0.17 nA into VB at ff_hot in that run, and 36 pA in reset and 0.31 nA while evaluating at its DC operating point.

The kit's junction model puts most of the forward current of a p+ region on its gate edge (ijsgat, ijdgat), not on its area. A sg13_lv_pmos of 11 um total width with source, drain and gate at 0.45 V and its bulk at 0.315 V passes 25 pA into the bulk at ff_hot, about 2.2 pA per um of width, against about 0.03 pA for its 7.5 um2 of p+ by the area rule of the architecture (3.7e-17 A/um2 at 70 C), a factor of about 1000. The fine pump delivers 5 fF x 0.315 V x 80 kHz, about 0.13 nA, so the load of the comparator alone is larger than the pump's fine capacity at ff_hot, where the pump rule asks for a tenth of it.

The fine pump is now 10 fF (doc/notes/bias-loop-not-settling-on-stand-in.md), about 0.25 nA at ff_hot, still below the comparator's load there. Not fixed yet.
