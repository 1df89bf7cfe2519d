# Wrong decisions at ff_hot come from the simulator tolerance

The first cut's comparator_timing at ff_hot fired the wrong output at VDD/8 and at VDD/32 for 0.01 LSB of both signs (8.8 uV at 0.45 V), while every other input decided right. Inputs and internal nodes were symmetric and settled before each edge, so it was neither memory nor kickback. The same deck with reltol 1e-6 instead of 1e-4 decides all 24 cases right. At ff_hot the decision takes about 19 ns and the nodes swing by the full rail, so a relative tolerance of 1e-4 (tens of uV) is larger than the effect of the input.

Decisions below about 0.03 LSB at ff_hot can therefore not be judged at reltol 1e-4. The new comparator decides every case right at that setting, but its 0.01 LSB figures at ff_hot carry the same caveat.
