# Comparator noise at ff_hot

With 100 fF on each pmos-path integration node, comparator_noise gave 161.0 uV at ss_cold, 162.4 uV at tt and 173.8 uV at ff_hot, against 170 uV. The figure is the pmos path at VDD/4, which decides every bit after the MSB. At ff_hot it integrates for only 4.3 ns to a trip level of 0.27 V, and the pair (4 x 14u/0.2u at VSG of about 0.34 V) is in moderate inversion, so it gives less transconductance per unit of current than in weak inversion. Its density is set by VSG, because the tail is a switch, so a wider pair does not help. The same path at VDD/8 and VDD/32 gave 172 uV.

The capacitors are now about 110 fF (8.5u x 8.5u), which gave 156.0, 157.3 and 168.5 uV. The tail switch went from 8u to 10u to win back the 0.2 us that the larger capacitors cost at ss_cold.

Without its wire estimates and with the detectors and the latch resized for the drawn core (Comparator with an nmos and a pmos first stage), the row reads 162.38, 160.75 and 169.01 uV at ss_cold, tt and ff_hot. The margin at ff_hot is 0.6%, and the nmos path gives 163.7 uV there. A wider pmos-path detector lowers the trip level and pushed the figure to 169.91 uV with 6u.

The estimate takes each path at the common mode where it decides (the nmos path at VDD/2, the pmos path at VDD/4), with its own integration time and trip level, and prints the larger figure. It also checks that each path is the first to fire there. At VDD/2 alone it would have given the nmos path only, which decides just the MSB.
