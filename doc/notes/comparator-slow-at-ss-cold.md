# Comparator misses its phase at ss_cold

The first version was slow at ss_cold mainly because its tail device was drawn as a single 20 um finger. The model gives such a wide finger almost no current, so the tail took about 2 us to recharge and starved the pair at low common mode (see comparator-wide-finger.md). With a 100 um tail in 10 fingers and four clock inverters on its gate, the first stage trips 4.6 us after the edge at VDD/2 and about 1 us after it at VDD/4 (comparator_noise and a single-decision run, ss_cold, spice/comparator.spice).

The first stage is no longer the limit. The latch then needs about 5.5 us to resolve 0.01 LSB at ss_cold (see comparator-latch-stall.md), so the MSB at VDD/2 fits its 18.75 us but the later decisions at VDD/4 and below miss the 6.25 us phase. The noise is 157 uV at ss_cold, 151 uV at tt and 125 uV at ff_hot (comparator_noise), within the 170 uV limit but above the 120 uV target.

The full comparator_timing run at ss_cold stops with "timestep too small" at 197 us, during the VDD/4 decisions, so it gives no figure at that corner (see comparator-timestep-at-ss-cold.md).

The fallback named for this risk, an AC-coupled input with its common mode reset to VDD, does not remove the problem with monotonic switching. The top-plate common mode falls by about VDD/2 over a conversion (VDD/2 at the MSB, VDD/4 at the second decision, VDD/8 at the third), so an NMOS pair whose inputs start at VDD would reach VGS = VDD/2 at the last decisions, which is the MSB's case moved to the LSB. With the PMOS pair only the MSB sees VSG = VDD/2. Giving the MSB a clock and a half (18.75 us) would cover its 4.6 us first stage and 5.5 us latch at ss_cold; that change of the sequencer is not made, because it changes the frame and the latch still misses at VDD/4.
