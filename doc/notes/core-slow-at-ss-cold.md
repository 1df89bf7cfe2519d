# Drawn comparator misses its phase at ss_cold

On the extracted core the comparator decides 0.5 LSB in 0.28 us at tt and 0.036 us at ff_hot, but at ss_cold neither output rises within the 6.25 us high phase. With the high phase stretched to 30 us in a copy of the deck, +0.5 LSB decides 9.9 us after the evaluation edge. The schematic decides in 5.3 us.

The first stage integrates the pair currents on FP, FN, EP and EN until a trip detector fires, so the decision time grows with the capacitance on those nodes. The schematic gives them xcfp and xcfn (8.5 um square, about 110 fF) and xcep and xcen (5.5 um square, about 47 fF) and 2 fF of estimated wiring each. The drawn core adds 46 fF of wiring to FP and FN and 42 fF to EP and EN, which doubles the capacitance on EP and EN. The latch nodes LP and LN carry 53 fF of wiring against an estimate of 1 fF.

Most of this wiring is the cost of the row and channel style of the first layout. Each net runs in a channel track to a column on the comparator's axis, and the column of a net that is used in both the nmos and the pmos rows and in the capacitor row spans the whole comparator height (about 150 um). A wider column pitch, with neighbouring columns alternating between Metal4 and Metal5, brought EP from 53 fF to 42 fF.

Two remedies remain, and either one is a change of spice/comparator.spice or of the placement, not of the wiring style alone:

- The integration capacitors are reduced by the extracted wiring on their nodes, since the wiring integrates charge in the same way. For EP and EN this removes almost all of xcep and xcen.
- The integration capacitors and the trip detectors are placed beside the input devices that drive them, in one band, so that FP, FN, EP and EN no longer need columns.
