# Comparator latch stalls near its metastable point

The first latch drove its discharge devices straight from the integration nodes FP and FN. Those nodes ramp by tens of mV per us at ss_cold, so both latch nodes fell together and came to rest near 0.14 V with a few mV between them. Trip inverters on FP and FN now give each side a full-swing start edge, and the side that trips first starts its discharge first.

The stall that remains at ss_cold is the metastable time constant of the latch itself. At 0.30 V and 0 C every latch device sits deep in weak inversion at the metastable point (about 0.11 V), and a small-signal run of the latch at that point gives a time constant of 0.7 us for the bare latch and 0.9 to 1.0 us with its output stage and shifter loads. The NMOS carries about 25 times the current of an equal PMOS there, so no ratio of the two lifts the current enough, and no resizing brings the time constant below about 0.65 us. Because the latch gains only a factor of e per time constant, a 0.01 LSB input needs about 5.5 us after the start edge.

The output stage now takes each output from an inverter whose PMOS is supplied from the opposite latch node. It stays off while both nodes sit together, so a long metastable phase can no longer raise both outputs at once. The latch NMOS is 1 um long, which carries more current per fF at ss_cold than 0.5 um.

At tt every input decides within 0.24 us (comparator_timing, tt, spice/comparator.spice). At ss_cold a single-decision run at VDD/4 and 0.01 LSB still decides only about 6.5 us after the evaluation edge, so this version misses the 6.25 us phase there.
