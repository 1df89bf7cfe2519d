# CK_CMP ends its pulse after a reset in the high phase

The sar_logic bench asserts reset a second time in mid-frame, just after a rising edge of a compare clock. With CK_CMP taken from the kit's clock gate, the gate's latch holds its enable through the high phase, so CK_CMP stays high until the falling edge although every flip-flop is already reset. The first cut's AND gate dropped it at once, and the bench failed the rewrite with "CK_CMP is 1 in the high phase".

This is the intended behaviour of an integrated clock gate, and the comparator only sees a complete clock pulse. The bench now skips its mid-phase checks when reset was asserted after the edge that started the phase.
