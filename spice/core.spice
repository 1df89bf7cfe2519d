.subckt core INP INN CK CKB OUTP OUTN DIV_EN MID_TRACK PAIR_TRACK PUMP_PRE PUMP_UP_FINE PUMP_DOWN_FINE PUMP_UP_COARSE PUMP_DOWN_COARSE LOW VB VMID VREP VDD VSS
xcomparator INP INN CK CKB OUTP OUTN VDD VSS VB comparator
xbias DIV_EN MID_TRACK PAIR_TRACK PUMP_PRE PUMP_UP_FINE PUMP_DOWN_FINE PUMP_UP_COARSE PUMP_DOWN_COARSE LOW VB VMID VREP VDD VSS bias_gen
.ends core
