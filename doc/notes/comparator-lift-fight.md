# Lifts against the latch nmos

With the latch resting at VSS, the second path to fire turned on the lift of the losing side as well. At tt the 1u latch nmos lost against two 4u lifts and both nodes ended at 0.32 V, so the decision was undone 5 us after it had been made. At ff_hot both paths fire within 20 ns, all four lifts were on before the latch split, and both nodes stayed at 0.40 V with no decision. A 6u latch nmos (l = 1u) beats both lifts of its side at every corner, and 4u did not at ff_hot.

The losing side then conducted from its lifts through its latch nmos for the rest of the phase, 16 pC a decision at tt (about 280 nW at 50,000 decisions a second). A pmos stop in series with the lifts, gated by a buffered copy of the other output, cut this to 0.43 pC but dropped 40 mV across itself and cost the lifts about two thirds of their current at ss_cold, which pushed the VDD/4 decisions past the phase. The stop is now in the detectors instead: each output cuts the pull-down of the other side's detectors with a series nmos and pulls them high, so the losing lifts turn off without a device in the lift path. It costs about 0.15 us at ss_cold.
