# First drawn core decided 0.5 LSB the wrong way

The first layout of the core placed the comparator's devices in rows in netlist order and gave every net a track in each channel it used, sorted by name, with its column at the right edge. It passed DRC and LVS, but on the extracted netlist it read +0.5 LSB as a low input at tt, where the schematic reads it right with the same 2 ns step.

The wiring loaded the two sides of the comparator unequally. The extraction gave EP 82.7 fF against EN 70.7 fF, KP 48.9 fF against KN 61.6 fF and LP 70.7 fF against LN 62.6 fF, and INP and INN ran side by side with 85 fF between them. The trip detectors fire on charge integrated on these nodes, so a 12 fF difference is an offset far above 0.5 LSB (0.34 mV at tt).

The comparator is now drawn about a vertical axis. Every device has a twin with the mirrored nets (found from the netlist, so a change of sizes is followed), and the twin is placed at the mirrored position, with its source and drain exchanged where it has an odd number of fingers. The columns of the comparator's own nets sit on the axis: nets shared by both sides in the middle between two grounded columns, and each pair of twin nets at mirrored offsets, alternating between Metal4 and Metal5. A net and its twin share a track where their spans do not meet, and a pair whose spans both cross the axis gets two tracks of its own with a free track on either side. The clock inverters and tails, which serve both sides, sit under the columns on the axis.

After the change the two sides of every pair differ by less than 0.8 fF of coupling to any one net, apart from OUTPB, which has 1.8 fF to LN (OUTNB has 0.1 fF to LP) and 1.4 fF less to VSS than OUTNB has, and the total capacitance of each twin net matches its partner within 0.4 fF. The core then decides 0.5 LSB the right way at tt and ff_hot (with the 0.5 ns step of doc/notes/core-decision-timestep.md).
