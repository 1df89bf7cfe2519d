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
xcsrep SREP VSS cap_cmim w=3.65u l=3.65u $ 20 fF, with about 25 fF of drawn wiring to the VSS shields and under 0.5 fF to any switching net
xcsmid SMID VSS cap_cmim w=3.65u l=3.65u $ equal to the vrep side

* bias comparator clock
* these inverters and every pmos of the comparator and its latch have their n-well at VSS,
* so they decide before VB has settled. Each is the unit inverter split into two halves, one on
* each side of the comparator's axis, so that CKB and CKP reach both twins alike.
xckbn1 CKB PUMP_PRE VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ half the unit nmos, a narrower finger is widened at its contacts
xckbn2 CKB PUMP_PRE VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ other half
xckbp1 CKB PUMP_PRE VDD VSS sg13_lv_pmos w=3u l=0.5u $ half the unit pmos
xckbp2 CKB PUMP_PRE VDD VSS sg13_lv_pmos w=3u l=0.5u $ other half
xckpn1 CKP CKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ as xckbn1
xckpn2 CKP CKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ as xckbn2
xckpp1 CKP CKB VDD VSS sg13_lv_pmos w=3u l=0.5u $ as xckbp1
xckpp2 CKP CKB VDD VSS sg13_lv_pmos w=3u l=0.5u $ as xckbp2

* bias comparator, first stage
* an nmos pair discharges its precharged drains, since at ss_cold an nmos at vgs = vdd/2 carries
* about ten times the current of the pmos pair it replaces
xnt T CKP VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 $ tail, well above the pair current at vdd/2, two fingers put T on the axis
xnin1 D1 SREP T VSS sg13_lv_nmos w=6u l=1u ng=2 $ l = 1u carries the most current per fF at ss_cold, 4u took 1.4 us to pull its drain and about 20 fF of drawn wiring down
xnin2 D2 SMID T VSS sg13_lv_nmos w=6u l=1u ng=2 $ matched to xnin1
xpr1 D1 CKP VDD VSS sg13_lv_pmos w=0.5u l=0.2u $ precharge, restores the drain within the low phase
xpr2 D2 CKP VDD VSS sg13_lv_pmos w=0.5u l=0.2u $ matched to xpr1

* bias comparator, latch
* the drain that falls first lifts its latch node from VSS, and the cross-coupled nmos, whose gates
* rise towards vdd where they are strong, pull the other node down. Each lift is in series with a
* pmos on the other node, so the losing side carries no current once the latch has split.
xlift1 S1 D1 VDD VSS sg13_lv_pmos w=4u l=0.2u ng=2 $ lift, l = 0.2u for the most current per fF on the drain, 2u took 2.6 us to split the latch at ss_cold
xlift2 S2 D2 VDD VSS sg13_lv_pmos w=4u l=0.2u ng=2 $ matched to xlift1
xstop1 O1 O2 S1 VSS sg13_lv_pmos w=4u l=0.2u ng=2 $ as the lift, so the stack loses little current
xstop2 O2 O1 S2 VSS sg13_lv_pmos w=4u l=0.2u ng=2 $ matched to xstop1
xncross1 O1 O2 VSS VSS sg13_lv_nmos w=1u l=0.5u $ regenerates with its gate rising towards vdd
xncross2 O2 O1 VSS VSS sg13_lv_nmos w=1u l=0.5u $ matched to xncross1
xnclr1 O1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ clears the latch node within the low phase
xnclr2 O2 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ matched to xnclr1

* decision latch
* O2 sets LOW (VREP below VMID) and O1 clears it. Both are low in reset, so LOW holds through the
* falling edge. LOW, not its complement, goes up to bias_ctrl: the shifter holds its output at 0
* while VDD ramps, and 0 reads as a step up, the way VB must go from VSS, so the ramp makes no reversal.
xpq1 QA O1 VDD VSS sg13_lv_pmos w=4u l=0.2u ng=2 $ series pair, l = 0.2u keeps the load on O1 small, 2u took 1 us to lift QH at ss_cold
xpq2 QL QH QA VSS sg13_lv_pmos w=4u l=0.2u ng=2 $ series pair
xnq1 QL O1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ unit nmos
xnq2 QL QH VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ unit nmos
xpqb1 QC O2 VDD VSS sg13_lv_pmos w=4u l=0.2u ng=2 $ mirror of the QL side
xpqb2 QH QL QC VSS sg13_lv_pmos w=4u l=0.2u ng=2 $ mirror of the QL side
xnqb1 QH O2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ mirror of the QL side
xnqb2 QH QL VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ mirror of the QL side

* decision output
* LOW comes from its own inverter, so the latch nodes carry no shifter load; the inverter on QL
* drives nothing and only keeps the latch and the drawn block symmetric
xnlow LOW QH VSS VSS sg13_lv_nmos w=1u l=0.5u $ twice the unit, the shifter input and LOW's wiring
xplow LOW QH VDD VSS sg13_lv_pmos w=2u l=0.5u $ twice the nmos, a 4u gate held the rise of QH back by 1 us at ss_cold
xnlowb LOWB QL VSS VSS sg13_lv_nmos w=1u l=0.5u $ as xnlow
xplowb LOWB QL VDD VSS sg13_lv_pmos w=2u l=0.5u $ as xplow

* fine pump pair
xnpfu FU PUMP_PRE VDD VSS sg13_lv_nmos w=0.3u l=0.13u $ precharge to VDD, small for little injection
xnsfu FU PUMP_UP_FINE VB VSS sg13_lv_nmos w=0.3u l=0.13u $ share, same size as the precharge
xcfu FU VSS cap_cmim w=4.03u l=4.03u $ 25 fF: VB balances at 0.66 to 0.72 of VDD at ss_cold and ff_hot, where VDD-VB is under half of VB, and 10 fF could not lift VB against its junction current at ff_hot; the loop bench failed with 30 fF at a balance of 0.1 VDD and gain 5 (doc/notes/replica-band-at-ff-hot.md, doc/block_runs.md)
xnpfd FD PUMP_PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ precharge to VSS
xnsfd FD PUMP_DOWN_FINE VB VSS sg13_lv_nmos w=0.3u l=0.13u $ share
xcfd FD VSS cap_cmim w=2.58u l=2.58u $ 10 fF, 1/380 of VB: a step moves VREP about 0.8% of VDD at ff_hot

* coarse pump pair
xnpcu CU PUMP_PRE VDD VSS sg13_lv_nmos w=0.5u l=0.13u $ precharge, 160 fF within a few ns
xnscu CU PUMP_UP_COARSE VB VSS sg13_lv_nmos w=0.5u l=0.13u $ share
xccu CU VSS cap_cmim w=10.3u l=10.3u $ 160 fF, 1/24 of VB, so the coarse gear crosses the start-up range as fast as on 2 pF
xnpcd CD PUMP_PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ precharge to VSS
xnscd CD PUMP_DOWN_COARSE VB VSS sg13_lv_nmos w=0.5u l=0.13u $ share
xccd CD VSS cap_cmim w=10.3u l=10.3u $ 160 fF, matched to ccu

* vb decoupling
xcvb VB VSS cap_cmim w=49u l=49u $ 3.6 pF, the n-wells on VB bring CB to about 3.8 pF: half the fine step and half the junction drift a clock of 2 pF

.ends bias_gen
