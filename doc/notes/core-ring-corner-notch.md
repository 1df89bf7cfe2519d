# Substrate ring corners break M1.b

After the comparator's rows were rearranged, the kit's DRC deck found eight M1.b errors (Metal1 space 0.175 um against 0.18 um) at the lower and upper corners of the substrate rings around the pmos rows. The ptap1 PCell insets its Metal1 by an amount that depends on the length of the tap, and for the new row heights the Metal1 of a side piece ended 0.175 um from that of the bottom and top pieces.

layout/core.py now draws a Metal1 strip from each side piece into the bottom and top pieces of its ring, so the gap cannot reappear for any row height.
