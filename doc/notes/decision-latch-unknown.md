# Unknown DAC lines from unwritten decision latches

The first latch-based sar_logic kept its ten decision latches without reset, since every DAC line is masked by the frame counter until its decision is taken. The gate-level bench still counted two unknown outputs at a falling edge in the first frame: the mask decode glitches for a moment while the counter latches change at that edge, and a latch that no compare had written yet showed through as an unknown bit on DAC_N. The glitch itself falls where the DAC is meant to change, but an unknown is never allowed. The decision latches now reset with RST_N (sg13g2_dlhrq_1 in place of sg13g2_dlhq_1, two devices more each), and the bench passes with no unknown output.
