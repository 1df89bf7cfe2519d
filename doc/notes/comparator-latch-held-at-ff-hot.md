# Comparator latch held by its lifts at ff_hot

With 16u lifts on the 6u/0.5u latch pair, the comparator gave no decision at ff_hot. In a short deck of one 0.03 LSB decision at VDD/2 on the schematic, both paths fired within 12 ns of the edge, all four lifts conducted, and LP and LN settled together at 0.398 V for the rest of the phase, so neither output rose.

The latch pair can pull the losing node down only while it carries more current than both lifts of that side, and at ff_hot both lifts of a side are on. The lifts are now 12u with a 9u/0.5u latch pair, which decides the same case in 14 ns at ff_hot. The lifts and the latch pair must be resized together.
