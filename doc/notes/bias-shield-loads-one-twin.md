# VSS shields loaded one side of the comparator

With VSS shield tracks beside the quiet nets, signoff run signoff/core.toml failed core_decision at ff_hot: the -0.5 LSB input at VDD/4 fired the wrong output, and the pmos path at ss_cold needed 6.223 us against 5.996 before. The extraction gave FP 9.79 fF to VSS and FN 11.67 fF. In the channel above the pmos path's rows the twins FP and FN take the two top tracks, and the shield below VB came straight above them, next to FN and one track away from FP.

The quiet tracks and their shields now take the bottom of each channel, below the shared tracks, so that the twins' neighbours are the same as in a channel without quiet nets. A shield that starts inside a mirrored block runs on over that block's whole left half. FP and FN then match again (the largest difference between the comparator's twins is the one the core had before, OUTPB and OUTNB to VSS, 15.81 and 17.14 fF).
