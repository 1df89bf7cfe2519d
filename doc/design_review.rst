Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest run) and reported only faults they could show. Each row gives the failing case, its severity, the fix taken into the design and the test or run that covers it, with the result of that run where it exists. Rows R1 to R11 come from the first review and S1 to S3 from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - A bias loop whose decision shows two clocks late and that stays in coarse gear while four decisions agree overshoots by more than four fine steps can undo, so it cycles with a 12-clock period and the replica swings 10 to 30% of VDD.
     - blocks replica_centre, bias_settle
     - Both pump pairs are precharged on every clock and the decision picks one, so the latency is one clock. Coarse gear runs from reset until the first reversal and again only after 32 agreeing decisions. Fine step 1/400.
     - make bias-ctrl-loop: the Icarus loop settles within 58 clocks and stays within 1.12% of VDD at gains 2 and 5 and VB0 of 0.1, 0.5 and 0.9 VDD, with no coarse step out of rule. bias_startup is not measured yet: ngspice stops before the end of the run.
   * - R2
     - At a balance point of 0.1 VDD at ff_hot the forward-biased p+ junctions on VB draw about 40 pA/um², more than the fine pump delivers, so VB sits above its balance point.
     - blocks replica_centre at ff_hot
     - The unit inverter's PMOS is 12 times the NMOS width, which puts the balance point at 0.55 VDD (tt), 0.72 VDD (ss_cold) and 0.70 VDD (ff_hot). DAC-driver PMOS bulks sit at VDD.
     - make replica-balance: VB0 is 0.55 VDD (tt), 0.72 VDD (ss_cold) and 0.70 VDD (ff_hot). The VB load-current run at ff_hot has no bench yet. The comparator alone puts about 150 um² of p+ on VB, against the 20 um² that the pump rule allows at 0.4 VDD; at 0.70 VDD its forward current is estimated at 0.6 pA.
   * - R3
     - The DAC range of (511/512)/(1+p) of VDD falls below a -0.5 dBFS tone at 6% top-plate parasitic, and a 10 mV offset clips it at 3%.
     - blocks model_sndr
     - The model's tone is at -1 dBFS and the top-plate parasitic is held at 4% or less, with the range rule written jointly with the offset.
     - dac_step: the top-plate parasitic is 10.1% (tt), 9.1% (ss_cold) and 11.4% (ff_hot), above the 4% limit, because of the comparator's input gates. Open.
   * - R4
     - When the MSB plate falls, plates held at VDD by a weak PMOS float, and the top plate steps almost twice as far as it should at ss_cold.
     - blocks the dc rows at ss_cold
     - DAC-driver PMOS sized to hold its plate, with the top plate within 0.25 LSB 5 us after any switching at ss_cold.
     - dac_step at ss_cold: 0.052 LSB after the MSB step and 0.005 LSB after MSB-1, 5 us after each, against 0.25 LSB. dc_sweep at ss_cold is not measured yet.
   * - R5
     - A bias comparator with its bulks at VDD is about five times weaker than the main comparator and takes some 22 us to decide at ss_cold, so VB runs to a rail.
     - blocks the bias rows at ss_cold
     - The bias comparator's n-well sits at VSS for full forward bias.
     - spice/bias_gen.spice has the bias comparator's n-wells at VSS. Its timing run at ss_cold has no bench yet, and bias_startup is not measured.
   * - R6
     - The bias comparator kicks about 0.11 fC into the 4 fF replica output on every compare, a one-sided 8% error at ss_cold.
     - blocks replica_centre at ss_cold
     - VREP and VMID are sampled onto equal capacitors before the compare, so the kick is common mode.
     - spice/bias_gen.spice samples VREP and VMID on 20 fF each. The kick is printed by bias_startup, which is not measured yet.
   * - R7
     - A 1.2 V clock edge coupling through a tail gate's overlap dips the comparator tail by about 0.12 V, starving the first decision.
     - costs decision margin at ss_cold
     - Every clocked comparator device is driven from core-rail clock inverters. Tail dip budget 30 mV.
     - comparator_timing at tt: tail dip 46.9 mV, above the 30 mV budget. The run at ss_cold stops in ngspice at 197 us. Open.
   * - R8
     - DC test inputs at m/16 of full scale fall on code transitions, where a symmetric schematic may not resolve a tie, and nothing defines the captured bit.
     - blocks dc_decided on a tie
     - Inputs at the centres of codes 32, 96 ... 992. An unresolved decision is captured as 0. The comparator is timed at 0.01 LSB.
     - bench/dc_sweep.py uses the centres of codes 32, 96 ... 992. tests/test_sar_logic.py checks that a decision with both comparator outputs low is captured as 0. comparator_timing resolves 0.01 LSB at tt, but at ss_cold the latch needs about 5.5 us after the first stage, so the decisions after the MSB miss their phase. Open.
   * - R9
     - Held nodes leak about 8 pA a minimum switch at ff_hot, so the top plate droops 0.45 LSB and a 200 fF VMID 1.7% of VDD per frame.
     - costs margin on dc_corners and replica_centre
     - Long-channel sampling switch, droop budgeted at 0.25 LSB. VMID held on 1 pF.
     - hold_droop at ff_hot: 0.179 LSB with the top plate at 10 mV. A single long switch leaks more than a short one in this kit, so the switch is a stack of 32 short devices. The VMID hold run has no bench yet.
   * - R10
     - A bias bench that carries the whole logic takes 10 to 15 minutes a run, and with 18 mismatch runs and the planted fault's reruns CI would need about 100 minutes.
     - misses the CI time aim
     - bias_ctrl is its own netlist, so bias_startup simulates the core, bias_ctrl and one shifter only.
     - make bias-ctrl-loop: the Icarus loop settles within 58 clocks and stays within 1.12% of VDD at gains 2 and 5 and VB0 of 0.1, 0.5 and 0.9 VDD, with no coarse step out of rule. bias_startup is not measured yet: ngspice stops before the end of the run.0
   * - R11
     - A flip-flop of sg13g2_stdcell takes 2.9 nW at 80 kHz, so the logic's switching power is about twice the first budget.
     - costs margin, stretch row out of reach
     - Switching re-budgeted from the Liberty (total 92 nW), SAR register clock-gated outside convert.
     - make bias-ctrl-loop: the Icarus loop settles within 58 clocks and stays within 1.12% of VDD at gains 2 and 5 and VB0 of 0.1, 0.5 and 0.9 VDD, with no coarse step out of rule. bias_startup is not measured yet: ngspice stops before the end of the run.1
   * - S1
     - Every corner moves both rails together, and no crossing separates them or takes skewed devices to 0.30 V. At ss, 0 C, 0.30 V with VDDL at 1.32 V the shifters must swing further on the same drive, and at sf or fs with 0.30 V the balance point may leave the range VSS to VDD.
     - may miss dc_decided or replica_centre at allowed conditions
     - Crossings added to the list run outside CI: ss at 0 C and 0.30 V with VDDL 1.32 V, ff at 0.45 V with VDDL 1.08 V, and sf and fs at 0.30 V at both temperature ends.
     - Not run yet. Listed in signoff/pending.
   * - S2
     - The plan precharged the pump capacitors and shared them with VB in the same clock-low phase, so the precharge and share switches could close together and tie VB to a rail.
     - blocks replica_centre
     - Pumps are precharged while CLK is high and shared only while it is low, and bias_ctrl opens each switch before it closes the other.
     - rtl/bias_ctrl.sv precharges while CLK is high and shares while it is low, and every switch opens on CLK and closes on a copy delayed by one flip-flop. The Icarus loop bench counts no overlap in any case, on the RTL and on the gate netlist.
   * - S3
     - The drawn comparator is used only by the bias bench, so routing that slows its decision at ss_cold past the clock-high phase would pass every row.
     - would hide a layout fault in dc_decided
     - Once the core is drawn, dc_sweep and the comparator runs that give the model its parameters use the extracted core. comparator_noise stays on the schematic.
     - Not built yet. The rule stands in the core_layout row of signoff/pending.
