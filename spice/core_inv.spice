.subckt core_inv A Y VDD VSS VB
* unit inverter of the core-rail logic, also the bias replica
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ l=0.5u keeps dibl low at 0.45 V
xp Y A VDD VB sg13_lv_pmos w=6u l=0.5u $ 12x the nmos, balance needs forward bias at tt, ss_cold, ff_hot
.ends core_inv
