.subckt bias_gen DIV_EN MID_TRACK PAIR_TRACK PUMP_PRE PUMP_UP_FINE PUMP_DOWN_FINE PUMP_UP_COARSE PUMP_DOWN_COARSE LOW VB VMID VREP VDD VSS

* divider
* Both ends are switched, so that TAP keeps its last level while the divider is off. With one switch
* TAP floated to VDD and gave its charge to VMID when the refresh began: VMID rose by 7.5 mV and
* VREP ran to a rail in every frame's refresh phase (doc/notes/vmid-refresh-kick.md).
xndivt DIVT DIV_EN VDD VSS sg13_lv_nmos w=2u l=0.13u $ twice the bottom switch, about its on resistance with its source at VDD
xrtop DIVT TAP VSS rppd w=0.5u l=96.6u b=19 $ 1 Mohm arm, 2 Mohm keeps its power near 2 nW on for one phase in 16 clocks
xrbot TAP DIVB VSS rppd w=0.5u l=96.6u b=19 $ equal arm, same shape so that the ratio holds at every corner
xndiv DIVB DIV_EN VSS VSS sg13_lv_nmos w=1u l=0.13u $ about 1 kohm on at VDDL, 0.1% of the arm

* vmid hold
xnmid TAP MID_TRACK VMID VSS sg13_lv_nmos w=0.3u l=0.25u $ half the gate area of 0.3u/0.5u, so half the channel charge on VMID at turn-off; narrower fingers get wider contacts
* About 17 pA flows into VMID at ff_hot, from the replica's input less the off switch's leakage to
* TAP, so a 1 pF hold rose 1.7 mV in a frame and each refresh stepped it back by as much.
xcmid1 VMID VSS cap_cmim w=51.6u l=51.6u $ 4 pF, with xcmid2 the frame's drift and so the refresh step stays under 0.5 mV at ff_hot
xcmid2 VMID VSS cap_cmim w=51.6u l=51.6u $ second half of the 8 pF hold, two squares keep the passive row short

* replica
* eight unit inverters in parallel, so that VREP follows a step of VB in 35 us at ss_cold, where one
* unit takes 120 us against its sampled pair and the loop would act on a VREP ten clocks old
xrep1 VMID VREP VDD VSS VB core_inv
xrep2 VMID VREP VDD VSS VB core_inv
xrep3 VMID VREP VDD VSS VB core_inv
xrep4 VMID VREP VDD VSS VB core_inv
xrep5 VMID VREP VDD VSS VB core_inv
xrep6 VMID VREP VDD VSS VB core_inv
xrep7 VMID VREP VDD VSS VB core_inv
xrep8 VMID VREP VDD VSS VB core_inv

* sampled pair
xnsrep VREP PAIR_TRACK SREP VSS sg13_lv_nmos w=0.3u l=0.13u $ same as the vmid side so that injection is common mode
xnsmid VMID PAIR_TRACK SMID VSS sg13_lv_nmos w=0.3u l=0.13u $ same as the vrep side
xcsrep SREP VSS cap_cmim w=3.65u l=3.65u $ 20 fF, five times the comparator gate so that the kick stays small
xcsmid SMID VSS cap_cmim w=3.65u l=3.65u $ equal to the vrep side

* bias comparator clock
* this inverter and every pmos of the comparator and its latch have their n-well at VSS,
* so they decide before VB has settled
xck PUMP_PRE CKB VDD VSS VSS core_inv

* bias comparator
xpt T CKB VDD VSS sg13_lv_pmos w=2u l=0.5u $ tail, twice the pair current for a decision within 2 us at ss_cold
xpin1 P1 SMID T VSS sg13_lv_pmos w=2u l=1u $ 2 um2 gate for about 3 mV offset sigma
xpin2 P2 SREP T VSS sg13_lv_pmos w=2u l=1u $ matched to xpin1
xplat1 O1 O2 P1 VSS sg13_lv_pmos w=1u l=0.5u $ latch, half the pair so the pair sets the decision
xplat2 O2 O1 P2 VSS sg13_lv_pmos w=1u l=0.5u $ matched to xplat1
xnlat1 O1 O2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ latch, unit nmos
xnlat2 O2 O1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ matched to xnlat1
xnr1 O1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ reset, a whole low phase to discharge
xnr2 O2 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ reset
xnr3 P1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ reset of the internal node, no memory between compares
xnr4 P2 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ reset

* decision latch
* O2 sets LOW (VREP below VMID) and O1 clears it; both are low in reset, so LOW holds through the
* falling edge. LOW, not its complement, goes up to bias_ctrl: the shifter holds its output at 0
* while VDD ramps, and 0 reads as a step up, the way VB must go from VSS, so the ramp makes no reversal.
xpq1 QA O1 VDD VSS sg13_lv_pmos w=2u l=0.5u $ series pair, twice the unit for the stack
xpq2 LOW QH QA VSS sg13_lv_pmos w=2u l=0.5u $ series pair
xnq1 LOW O1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ unit nmos
xnq2 LOW QH VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ unit nmos
xpqb1 QC O2 VDD VSS sg13_lv_pmos w=2u l=0.5u $ mirror of the LOW side
xpqb2 QH LOW QC VSS sg13_lv_pmos w=2u l=0.5u $ mirror of the LOW side
xnqb1 QH O2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ mirror of the LOW side
xnqb2 QH LOW VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ mirror of the LOW side

* fine pump pair
xnpfu FU PUMP_PRE VDD VSS sg13_lv_nmos w=0.3u l=0.13u $ precharge to VDD, small for little injection
xnsfu FU PUMP_UP_FINE VB VSS sg13_lv_nmos w=0.3u l=0.13u $ share, same size as the precharge
xcfu FU VSS cap_cmim w=2.58u l=2.58u $ 10 fF, 1/200 of VB: its slew beats the drift of VMID by 2.5x (doc/notes/bias-loop-not-settling-on-stand-in.md)
xnpfd FD PUMP_PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ precharge to VSS
xnsfd FD PUMP_DOWN_FINE VB VSS sg13_lv_nmos w=0.3u l=0.13u $ share
xcfd FD VSS cap_cmim w=2.58u l=2.58u $ 10 fF, matched to cfu

* coarse pump pair
xnpcu CU PUMP_PRE VDD VSS sg13_lv_nmos w=0.5u l=0.13u $ precharge, 80 fF within a few ns
xnscu CU PUMP_UP_COARSE VB VSS sg13_lv_nmos w=0.5u l=0.13u $ share
xccu CU VSS cap_cmim w=7.3u l=7.3u $ 80 fF, 1/25 of VB
xnpcd CD PUMP_PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ precharge to VSS
xnscd CD PUMP_DOWN_COARSE VB VSS sg13_lv_nmos w=0.5u l=0.13u $ share
xccd CD VSS cap_cmim w=7.3u l=7.3u $ 80 fF, matched to ccu

* vb decoupling
xcvb VB VSS cap_cmim w=34.6u l=34.6u $ 1.8 pF, the n-wells on VB bring CB to about 2 pF

.ends bias_gen
