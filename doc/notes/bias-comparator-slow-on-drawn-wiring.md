# Bias comparator slow on its drawn wiring at ss_cold

The nmos bias comparator decided 2 mV at VDD/2 in 2.7 us at ss_cold on the schematic (bias_decision), but on the first drawn block it missed the precharge phase. Its drains D1 and D2 carried about 25 fF of wiring and fell from VDD in 4 us, and the latch nodes O1 and O2, with about 37 fF each, took 2.6 us to split behind 2u lifts. The decision latch's 1u series pmos then took another microsecond to raise QH, and LOW carried the shifter input straight on the latch.

The pair and its latch now sit in the rows on either side of the block's pmos row, so that the drains stay short (19 fF). The pair is 6u/1u in two fingers (a 4u/0.5u pair pulled its drains down more slowly, since l = 1u carries the most current at ss_cold), the lifts and their stops are 4u, the latch's series pmos 4u/0.2u, and LOW has its own inverter on QH, with a matching inverter on QL. The extracted core then decides in 5.06 us at ss_cold, 0.187 us at tt and 0.020 us at ff_hot.

Runs: bias_decision, extracted core, kit's model, about 75 s of CPU a corner.
