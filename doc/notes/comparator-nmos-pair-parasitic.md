# Wider nmos pair raised the top-plate parasitic

Widening the comparator's nmos pair from 6u to 9u a side brought the MSB on the drawn core well inside its phase at ss_cold, but dac_step then gave a top-plate parasitic of 6.40% at ff_hot and 5.15% at ss_cold, against 6.00% and 4.82% before. At 6.40% the range rule leaves (511/512)/(1 + p) at 0.938 of full scale, below the DC end inputs at 0.9385, so the end codes clip at ff_hot even with no offset.

The pair is now 8u a side, and its integration capacitors were reduced from 5.5u x 5.5u to 4.5u x 4.5u, about 16 fF less, which the drawn core's wiring on EP and EN more than makes up. dac_step gives 4.82%, 5.44% and 6.12% at ss_cold, tt and ff_hot, which leaves 0.9 mV of offset at the end inputs at ff_hot (1.5 mV before).
