# Replica outside its band at ff_hot on the redrawn core

With the bias comparator redrawn mirrored and VMID held on 8 pF, bias_startup on the extracted core (stand-in, mismatch sample 1) held the 8% band at tt (7.939%) and ss_cold (7.984%) and ended at 1.8 ms, but at ff_hot it ran to 2.6 ms without holding the band and ended 11.35% of VDD from VDD/2. VMID stepped by +0.23 to +0.26 mV at every refresh from 1.6 ms, and VREP kicked by 4.65% of VDD at the compare.

First fix, VB on 3.8 pF (xcvb 3.6 pF, coarse pumps 160 fF, fine pumps 10 fF each way): a fine step became 1/380 of VB, as the architecture first asked, and the loop held its band at tt on samples 1 to 3 (settled in 1.063 to 1.226 ms, within 2.6 to 4.3% of VDD over the last 0.3 ms) and at ff_hot on sample 1 (0.838 ms). At ff_hot sample 2 it did not (12.38% at 2.6 ms), and that run showed the cause (bench/standin.py --bench bias_startup --sample 2, extracted core, attempt 2 in signoff/pending).

Cause: VB balances at 0.66 to 0.72 of VDD at ff_hot and ss_cold, so the up pump charges its capacitor across VDD-VB, about 140 mV at ff_hot, and lifts VB by only 0.375 mV a clock on 3.8 pF. On sample 2 the n-well junctions on VB pulled it down by about 0.5 mV a clock (about 0.15 nA), so every decision asked for up while VB fell. After 32 agreeing decisions the coarse gear returned at the frame's end, stepped VB up by 4.3 to 4.5 mV three times before the replica's answer turned, and the fine pump lost the ground again over the next frame: a limit cycle of one frame, 3 to 12% of VDD. On sample 1 the balance sat 14 mV lower and the net junction current lifted VB instead (up steps of 0.75 mV a clock against the pump's 0.375); which junctions set the sign was not run apart. The pump's reach against the junction current does not depend on VB's capacitance, so the larger hold alone could not mend it. The 4.65% kick of the first run includes the refresh, whose 0.25 to 0.39 mV step at ff_hot the replica turns into 2.5 to 3.9% of VDD.

Fix: the up capacitor is 25 fF and the down one stays 10 fF. At ff_hot the up pump then delivers about 0.28 nA, against about 0.15 nA of junction current on sample 2, and a step still moves VREP by under 2% of VDD. With 30 fF the loop bench failed at a balance of 0.1 VDD and gain 5, and 25 fF is the largest size that passed all its cases (rtl/tb_bias_ctrl.sv, doc/block_runs.md). A run with 30 fF on the transistors was started at the six hardest cases and stopped at 0.8 ms when the VMID fix below was ready, so it gave no figure. With VMID also tracked through the coarse gear (doc/notes/vmid-slow-at-start-up.md), ff_hot sample 2 settled in 0.300 ms and held within 6.45% of VDD over the last 0.3 ms of its window, the fine pump now winning each clock against the junction current (bench/standin.py --bench bias_startup --sample 2, extracted core). The figures of every corner and sample are in signoff/pending.
