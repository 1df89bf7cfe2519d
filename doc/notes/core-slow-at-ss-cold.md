# Drawn comparator missed its phase at ss_cold

On the first extracted core the comparator decided 0.5 LSB in 0.28 us at tt and 0.036 us at ff_hot, but at ss_cold neither output rose within the 6.25 us high phase. With the high phase stretched to 30 us in a copy of the deck, +0.5 LSB decided 9.9 us after the evaluation edge, where the schematic took 5.3 us.

## Cause

The first stage integrates the pair currents on FP, FN, EP and EN until a trip detector fires, so the decision time grows with the capacitance on those nodes. The drawn core added 46 fF of wiring to FP and FN and 42 fF to EP and EN, which doubled the capacitance on EP and EN. Every other node of the comparator carried 30 to 55 fF as well (LP 54 fF, GP and KPB 33 fF, OUTP 31 fF), against 1 to 2 fF of estimate, so the lifts, the latch and the outputs also took about twice as long as on the schematic.

Most of this wiring is the cost of the row and channel style of the layout. Each net runs in a channel track to a column on the comparator's axis, and in the first layout the column of every net that is used in both the nmos and the pmos rows and in the capacitor row spanned the whole comparator height. Wider column pitch does not help. With 2 um in place of 1 um the tracks grew longer, and FP rose from 46.5 to 51.9 fF.

## Fix

The schematic now carries no wire estimates on the comparator, and three changes were made:

- The nmos pair went from 6u to 8u a side and its integration capacitors from 5.5u to 4.5u, since the wiring integrates charge in the same way as the capacitors.
- The lift gate inverter of the nmos path, the lifts, the latch pair and the output pmos were widened, so that they drive their drawn wiring. The pmos-path detector went from 2u to 5u, which lowers its trip level at ss_cold from 0.145 V to 0.130 V.
- The integration capacitors now sit in a band between the nmos and pmos input quads with the detectors' nmos beside them, and the latch devices take the rows next to that band. FP fell from 46.9 to 36.7 fF, GP from 32.8 to 23.1 fF, KPB from 32.9 to 26.3 fF and LP from 56.3 to 42.6 fF. OUTP, EP and INP stayed near 31, 44 and 32 fF.

core_decision now also decides 0.5 LSB at VDD/4, where the pmos path decides. At ss_cold the extracted core decides the MSB in 4.93 us and VDD/4 in 6.00 us, 79% and 96% of the phase. The margin at VDD/4 is small, and more of it needs less wiring on FP, GP, LP and OUTP than the row and channel style gives.
