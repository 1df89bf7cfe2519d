# End inputs clip on the extracted core

dc_sweep at tt on the extracted core (stand-in, .ci/run on a clean clone of 81c945e) read 0 and 1023 for the inputs at the centres of codes 32 and 992, with a gain of 1.069 against 1.055 on the schematic with wire estimates. At that gain the ideal codes are about -1.5 and 1024.5, so both ends clip, and they set most of the 1.782 LSB error from a least-squares line after offset and gain removal, against a 2 LSB limit.

The cause is the top-plate parasitic, 4.8 to 6.0% on the schematic (dac_step) against the 4% of the range rule. The rise of the gain from 1.055 to 1.069 points to more with the drawn wiring, which dac_step has not measured on the extraction. The array's full scale is then narrower than plus or minus VDD. The fix belongs with the array's redesign for one offset at every decision: the range rule rewritten with the measured parasitic, and the array sized so that the end inputs stay inside the codes.
