# Pump and divider phases at the release of reset

The first loop runs of the rewritten bias_ctrl counted one uncharged share and one 16-clock window without a divider phase. The share came while reset was still asserted, when the phase generator already runs and the reset state selects the coarse up pump. The divider phase came only 16 clocks after reset, so the bias comparator saw an unset VMID for a whole frame.

The bench now counts shares only after reset, because the first share cannot be of a precharged capacitor in any case. The divider phase is decoded from the frame counter at 0, its reset value, so VMID is taken in the first precharge phase after reset and every 16 clocks after that.
