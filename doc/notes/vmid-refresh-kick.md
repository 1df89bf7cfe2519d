# VMID kicked at every refresh

bias_startup on the stand-in at tt (6 samples, after the LOW and fine-pump repairs of doc/notes/bias-loop-not-settling-on-stand-in.md) still ran every sample to 2.6 ms, with the replica 46.44 to 46.70% of VDD from VDD/2 in the last window and a kick of 43 to 46% of VDD within a compare phase. The loop itself held VREP within a few mV of VMID at the end of each track phase; the excursions came once a frame.

## Causes

The replica's output moves about 45 times as far as its input near balance, so VMID must not step by more than a fraction of a millivolt at a refresh. Three things stepped it.

1. With one switch at the bottom of the divider, TAP floated up to VDD while the divider was off. When MID_TRACK and DIV_EN rose together, TAP's charge (the rppd arms' body capacitance, about 43 fF) went onto VMID before the divider pulled TAP back: VMID rose by 7.5 mV at tt (806.3 us, sample 1).
2. With a switch at each end, TAP no longer went to VDD but floated to wherever the two off switches' leakage balanced: 0.47 VDD at tt and 0.20 VDD at ff_hot. At ff_hot the refresh then pulled VMID down by 14.9 mV within its first microsecond (vmid_refresh, below).
3. MID_TRACK (0.3u/0.5u) and DIV_EN opened together, and half of xnmid's channel charge stayed on VMID: 0.20 mV at tt, 0.22 mV at ff_hot.

## Fix

- A switch at the top of the divider (xndivt, 2u/0.13u), so that TAP keeps a level near VDD/2 instead of VDD.
- DIV_EN is the frame-start decode itself, high for the whole frame-start clock, so the divider has pulled TAP back to VDD/2 a half period before MID_TRACK closes, and it still holds TAP when MID_TRACK opens a flip-flop delay earlier.
- xnmid is 0.3u/0.25u, half the gate area. The kit's PCell widens a narrower finger at its contacts, and the extracted width then differs from the schematic's.

## Results

bench/vmid_refresh.sp drives bias_gen (schematic, kit model) with ideal switch controls and replaces the pumps by a transconductance on VB, so that VREP sits near VMID. It measures the refresh of the fifth frame. refresh_kick_mv is VMID's largest move within the first microsecond of the refresh, turnoff_step_mv its step when MID_TRACK opens, and tap_floating_share TAP's level at the end of the hold, in parts of VDD.

| Corner | Divider and xnmid | refresh_kick_mv | turnoff_step_mv | tap_floating_share |
|---|---|---|---|---|
| tt | one phase, 0.3u/0.5u | 0.678 | -0.196 | 0.469 |
| tt | whole clock, 0.3u/0.25u | 0.461 | -0.034 | 0.474 |
| ss_cold | one phase, 0.3u/0.5u | 0.408 | -0.141 | 0.477 |
| ss_cold | whole clock, 0.3u/0.25u | 0.408 | 0.106 | 0.482 |
| ff_hot | one phase, 0.3u/0.5u | 14.91 | -0.218 | 0.205 |
| ff_hot | whole clock, 0.3u/0.25u | 0.955 | -0.013 | 0.195 |

The bench also prints refresh_step_mv, VMID's change from before the refresh to its end. It is set by how far VMID drifted over the frame, and VMID drifts with VREP through the replica's gate-drain capacitance (about 30 fF against VMID's 1 pF), so in this bench it follows the stand-in loop on VB and is not a property of the refresh.
