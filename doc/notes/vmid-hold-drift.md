# VMID drifts over a frame on its 1 pF hold

A refresh must land VMID within 0.5 mV of where it was held, because the replica turns a step of VMID into about 45 times as much at VREP while the sampled reference moves by the step alone. With the 1 pF hold, vmid_refresh (bias_gen schematic, kit's model, twelfth frame) read a refresh step of -1.720 mV at ff_hot, -0.354 mV at tt and -0.174 mV at ss_cold. At ff_hot that is about 8% of VDD at VREP until the loop has walked VB back.

## Cause

The step is not made by the refresh itself. In the settled bench VMID rises by the same amount over every frame (1.74 mV at ff_hot on 1 pF) and the refresh takes it back to the tap. The current into VMID is about 17 pA at ff_hot. It did not change when the bias comparator's clock was stopped (drift 1.53 mV a frame) or when the sampled pair's switch was held open (1.40 mV), so neither the comparator's kick nor the pair's charge sharing sets it. With the replica's inputs taken off VMID and VB held, VMID fell 2.9 mV in 190 us instead, through the off hold switch towards TAP, which floats to 0.2 VDD at ff_hot. The replica's input therefore supplies about 30 pA and the switch takes about 15 pA away.

On 1 pF part of the drift was hidden by VREP's fall through the replica's gate-drain capacitance (about 30 fF), so a 4 pF hold still read -0.712 mV at ff_hot, not a quarter of the 1 pF figure.

## Fix

The hold is 8 pF, two 51.6 um squares of cap_cmim (xcmid1 and xcmid2). The refresh step is then -0.399 mV at ff_hot, -0.080 mV at tt and -0.023 mV at ss_cold. The divider's 500 kOhm source charges 8 pF with a 4 us time constant, so a refresh closes about 78% of the difference within its 6.1 us phase. A settled hold is not affected, but VMID needs about four refreshes (0.8 ms) to reach its level after the supply ramp. The core grows from 226.4 um to 269.0 um in width.

The drawn core couples MID_TRACK into VMID by 9.0 fF with the larger hold (5.5 fF before), and the divider's bottom node by 25.8 fF (`make layout`). A 1.2 V edge on 9.0 fF moves 8 pF by about 1.3 mV, so the layout must keep the controls and the divider away from VMID before the extracted core can meet the 0.5 mV as well.

The two squares sit in the row of large passives, and the longer row lengthens the channels of the whole bias generator. The wiring of SMID rose from 33.2 to 47.9 fF and that of SREP from 35.7 to 50.3 fF, against their 20 fF sampling capacitors, and VB's from 240.4 to 267.4 fF. The hold must be placed where it does not stretch the bias generator's channels when that layout is redrawn.

## Runs

vmid_refresh, tt, ss_cold and ff_hot, bias_gen schematic, kit's model, twelfth frame, 33 to 39 s of CPU each (doc/block_runs.md). The runs with the comparator's clock stopped, the pair's switch open, the replica taken off VMID and the 4 pF hold were made on copies of the bench and of spice/bias_gen.spice at ff_hot.
