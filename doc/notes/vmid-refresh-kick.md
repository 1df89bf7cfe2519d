# VMID kicked at every refresh

bias_startup on the stand-in at tt (6 samples, after the LOW and fine-pump repairs of doc/notes/bias-loop-not-settling-on-stand-in.md) still ran every sample to 2.6 ms, with the replica 46.44 to 46.70% of VDD from VDD/2 in the last window and a kick of 43 to 46% of VDD within a compare phase. The loop itself held VREP within a few mV of VMID at the end of each track phase; the excursions came once a frame.

Cause: the divider had one switch, at its bottom. While it was off no current flowed, so TAP floated up to VDD. When the refresh phase began, MID_TRACK and DIV_EN rose together, and TAP's charge (the rppd arms' body capacitance, about 43 fF) went onto VMID before the divider pulled TAP back: VMID rose by 7.5 mV at tt (806.3 us, sample 1). VREP moves about 45 times as much as VMID near balance, so it ran to 0.035 V and took most of the phase to come back. The refresh that followed start-up also left VMID 2 to 3 mV below the tap, a step that the loop then had to track.

Fix: a second switch at the top of the divider (xndivt, 2u/0.13u, gate DIV_EN), so that TAP keeps its last level, VDD/2, while the divider is off, and the refresh begins with TAP where VMID is.

Result (bias_startup, tt nominal, stand-in, 0.5 ms, schematic): the refresh no longer takes TAP from VDD, but the loop still leaves its band once a frame while VMID converges. VMID settles through the divider with a time constant of about 1.3 us, because the replica's input carries about 1.3 pF of Miller capacitance beside the 1 pF hold, so the refresh at 206 us, which starts from the 0.04 V left by the ramp, ends 0.2 mV short and the switches' turn-off then takes VMID 1.8 mV lower. The next refresh (406 us) raises VMID by 1.9 mV, and VREP ran 22.9% of VDD from VDD/2 before the loop tracked it back; between refreshes TAP also drifts by about 4 mV on its own leakage, which the next refresh shares onto VMID. Next: power the divider for the low phase before the refresh as well, so that TAP settles before MID_TRACK closes and stays on until it opens, and long-channel divider switches against TAP's drift. Not done yet.
