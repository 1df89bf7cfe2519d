# Long-channel sampling switch leaks too much at ff_hot

A single sg13_lv_nmos switch with its gate at VSS, the top plate at 10 mV and the input at VDD passes about 1.2 nA at ff_hot at L = 5 um and still 0.24 nA at L = 50 um. The droop budget of 0.25 LSB over a 125 us conversion on a 2 pF plate allows about 3.5 pA, so no practical length is enough.

The cause is the halo implant of the lv devices. Their threshold is highest at minimum length and falls as the channel grows, which cancels most of the gain from the longer channel. At minimum length a 0.15u/0.13u device passes 134 pA, and a series stack of such devices passes roughly 1/N of that (12 pA for 8, 6.1 pA for 16, 3.0 pA for 32, DC operating point at ff_hot). A width of 0.3u leaks a little less than 0.15u but holds twice the channel charge.

The switch is therefore a stack of 32 devices of 0.15u/0.13u. Its on-resistance is 450 kohm at ss_cold with the input at VDD, so tracking still settles in far less than the 50 us track phase. The hold bench gives a droop of 0.18 LSB with the top plate at 10 mV and 0.09 LSB the other way round (hold_droop, ff_hot, schematic).
