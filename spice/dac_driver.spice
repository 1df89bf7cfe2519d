.subckt dac_driver IN OUT VDD VSS wp=0.15u ngp=1
xn OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ gate at vddl pulls even the msb plate down in ns; 0.3u/0.13u is the lowest-leakage size
xp OUT IN VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} $ width per bit in proportion to its plate, so every plate holds at vdd when another falls; l=0.25u gives the most current at ss_cold
.ends dac_driver
