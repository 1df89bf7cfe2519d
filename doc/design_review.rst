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
     - RESULT_R1
   * - R2
     - At a balance point of 0.1 VDD at ff_hot the forward-biased p+ junctions on VB draw about 40 pA/um², more than the fine pump delivers, so VB sits above its balance point.
     - blocks replica_centre at ff_hot
     - The unit inverter's PMOS is 12 times the NMOS width, which puts the balance point at 0.55 VDD (tt), 0.72 VDD (ss_cold) and 0.70 VDD (ff_hot). DAC-driver PMOS bulks sit at VDD.
     - RESULT_R2
   * - R3
     - The DAC range of (511/512)/(1+p) of VDD falls below a -0.5 dBFS tone at 6% top-plate parasitic, and a 10 mV offset clips it at 3%.
     - blocks model_sndr
     - The model's tone is at -1 dBFS and the top-plate parasitic is held at 4% or less, with the range rule written jointly with the offset.
     - RESULT_R3
   * - R4
     - When the MSB plate falls, plates held at VDD by a weak PMOS float, and the top plate steps almost twice as far as it should at ss_cold.
     - blocks the dc rows at ss_cold
     - DAC-driver PMOS sized to hold its plate, with the top plate within 0.25 LSB 5 us after any switching at ss_cold.
     - RESULT_R4
   * - R5
     - A bias comparator with its bulks at VDD is about five times weaker than the main comparator and takes some 22 us to decide at ss_cold, so VB runs to a rail.
     - blocks the bias rows at ss_cold
     - The bias comparator's n-well sits at VSS for full forward bias.
     - RESULT_R5
   * - R6
     - The bias comparator kicks about 0.11 fC into the 4 fF replica output on every compare, a one-sided 8% error at ss_cold.
     - blocks replica_centre at ss_cold
     - VREP and VMID are sampled onto equal capacitors before the compare, so the kick is common mode.
     - RESULT_R6
   * - R7
     - A 1.2 V clock edge coupling through a tail gate's overlap dips the comparator tail by about 0.12 V, starving the first decision.
     - costs decision margin at ss_cold
     - Every clocked comparator device is driven from core-rail clock inverters. Tail dip budget 30 mV.
     - RESULT_R7
   * - R8
     - DC test inputs at m/16 of full scale fall on code transitions, where a symmetric schematic may not resolve a tie, and nothing defines the captured bit.
     - blocks dc_decided on a tie
     - Inputs at the centres of codes 32, 96 ... 992. An unresolved decision is captured as 0. The comparator is timed at 0.01 LSB.
     - RESULT_R8
   * - R9
     - Held nodes leak about 8 pA a minimum switch at ff_hot, so the top plate droops 0.45 LSB and a 200 fF VMID 1.7% of VDD per frame.
     - costs margin on dc_corners and replica_centre
     - Long-channel sampling switch, droop budgeted at 0.25 LSB. VMID held on 1 pF.
     - RESULT_R9
   * - R10
     - A bias bench that carries the whole logic takes 10 to 15 minutes a run, and with 18 mismatch runs and the planted fault's reruns CI would need about 100 minutes.
     - misses the CI time aim
     - bias_ctrl is its own netlist, so bias_startup simulates the core, bias_ctrl and one shifter only.
     - RESULT_R10
   * - R11
     - A flip-flop of sg13g2_stdcell takes 2.9 nW at 80 kHz, so the logic's switching power is about twice the first budget.
     - costs margin, stretch row out of reach
     - Switching re-budgeted from the Liberty (total 92 nW), SAR register clock-gated outside convert.
     - RESULT_R11
   * - S1
     - Every corner moves both rails together, and no crossing separates them or takes skewed devices to 0.30 V. At ss, 0 C, 0.30 V with VDDL at 1.32 V the shifters must swing further on the same drive, and at sf or fs with 0.30 V the balance point may leave the range VSS to VDD.
     - may miss dc_decided or replica_centre at allowed conditions
     - Crossings added to the list run outside CI: ss at 0 C and 0.30 V with VDDL 1.32 V, ff at 0.45 V with VDDL 1.08 V, and sf and fs at 0.30 V at both temperature ends.
     - RESULT_S1
   * - S2
     - The plan precharged the pump capacitors and shared them with VB in the same clock-low phase, so the precharge and share switches could close together and tie VB to a rail.
     - blocks replica_centre
     - Pumps are precharged while CLK is high and shared only while it is low, and bias_ctrl opens each switch before it closes the other.
     - RESULT_S2
   * - S3
     - The drawn comparator is used only by the bias bench, so routing that slows its decision at ss_cold past the clock-high phase would pass every row.
     - would hide a layout fault in dc_decided
     - Once the core is drawn, dc_sweep and the comparator runs that give the model its parameters use the extracted core. comparator_noise stays on the schematic.
     - RESULT_S3
