# Drawn core couples the controls into the bias loop

With the benches moved to the extracted core, bias_startup on the stand-in (nominal, no mismatch, run to 2.6 ms) settles at no corner, and it does worse than on the schematic with wire estimates, where the replica held its band at tt from 0.25 ms to the refresh at 406 us.

| Corner | Last window, worst distance of VREP from VDD/2 | What the loop does |
|---|---|---|
| tt | 31.8% of VDD | fine gear from 0.7 ms, VREP 25 to 35 mV below VMID, VB moving 8 mV in every frame |
| ss_cold | no figure (bias comparator undecided at 2.006 ms) | LOW stays high from 0.6 ms, VB runs to VSS in coarse gear |
| ff_hot | 27.4% of VDD | limit cycle of VB between 320 and 350 mV, back to coarse gear every other frame |

## Causes

The schematic estimated 0.5 to 5 fF of wiring on each node of the bias generator, all of it to VSS. The extraction (signoff extract, C only) puts much of that wiring beside the 1.2 V controls and the bias comparator's own switching nodes:

| Quiet node | Its largest couplings to switching nets |
|---|---|
| VB (about 2 pF) | xcomparator_ckp 9.0 fF, xcomparator_tail 6.6 fF, PUMP_PRE 6.2 fF, CKB 2.8 fF |
| VMID (1 pF) | xbias_divb 16.7 fF, MID_TRACK 5.6 fF |
| SMID (20 fF) | xbias_ckb 6.3 fF |
| SREP (20 fF) | xbias_o2 6.3 fF |

- PUMP_PRE lifts VB by about 3.7 mV at every precharge edge and lowers it again at the share edge. VREP moves about seven times as much, 7% of VDD, twice in every clock.
- MID_TRACK's falling edge took 5.5 mV off VMID (tt, 2162.5 us, from 175.00 to 169.53 mV), and the rise of the divider's bottom node (xbias_divb) when DIV_EN opened gave back 2.8 mV within 10 us. At the next refresh MID_TRACK's rising edge lifted VMID by 4.3 mV before the divider pulled it to 175.00 mV. The replica turns a VMID step into about 45 times as much at VREP.
- The falling CKB edge pulls SMID down by 30 to 35 mV at the start of every compare, while the deciding O2 pushes SREP up, so the bias comparator works with an offset of tens of millivolts and the loop holds VREP that far below VMID.
- At ss_cold the same edge pulls O1 and O2 to -53 and -20 mV. Once SMID and SREP sit near VDD/2, the pmos pair (bulk at VSS) carries tens of picoamperes, O1 climbs at about 4 mV/us and no decision is reached within the phase, so the latch keeps LOW and the coarse pump runs VB to VSS. While VMID was still low after the ramp (106 us, SMID near 0) the same comparator decided within the phase.

## Remedy

The bias comparator now has an nmos pair (doc/notes/bias-comparator-at-half-vdd.md), and it is drawn mirrored with its latch and sampled pair between VSS shields, with the controls and the divider in the top band (doc/notes/bias-block-drawn-mirrored.md). bias_startup has not been rerun on that layout.

## Runs

bias_startup, nominal, tt, ss_cold and ff_hot, extracted core (126 devices, DIV_EN over the whole frame-start clock, xnmid 0.3u/0.25u), stand-in, 2.6 ms each: 2,294 s (tt), 2,169 s (ss_cold) and 2,135 s (ff_hot) of CPU. The couplings are summed from build/extracted/core.spice as signoff extract wrote it for the same netlist.
