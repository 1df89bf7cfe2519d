Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest run) and reported only faults they could show. Each row gives the failing case, its severity, the fix taken into the design and the test or run that covers it, with the result of that run where it exists. Rows R1 to R11 come from the first review, S1 to S3 from a second reading of the plan, F1 to F11 from the review of the first cut on transistors, F12 to F17 from the stand-in runs of the whole converter, F18 for the contention met while the comparator was redesigned, and D1 to D7 from the review of the drawn core.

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
     - Long-channel sampling switch, droop budgeted at 0.25 LSB. VMID held on 8 pF (doc/notes/vmid-hold-drift.md).
     - hold_droop at ff_hot: 0.179 LSB with the top plate at 10 mV. A single long switch leaks more than a short one in this kit, so the switch is a stack of 32 short devices. The VMID hold run has no bench yet.
   * - R10
     - A bias bench that carries the whole logic takes 10 to 15 minutes a run, and with 18 mismatch runs and the planted fault's reruns CI would need about 100 minutes.
     - misses the CI time aim
     - bias_ctrl is its own netlist, so bias_startup simulates the core, bias_ctrl and one shifter only.
     - The CPU time of each bench at each corner and of the whole CI run is recorded with each landing. A dc frame takes about 10 minutes of one thread at tt with the 20 ns step, so CI runs the stand-in at tt only and the other corners are a make target.
   * - R11
     - A flip-flop of sg13g2_stdcell takes 2.9 nW at 80 kHz, so the logic's switching power is about twice the first budget.
     - costs margin, stretch row out of reach
     - Switching re-budgeted from the Liberty (total 92 nW), SAR register clock-gated outside convert.
     - One dc frame at tt on the stand-in drew 131 nW from VDDL. The logic alone measures 121 nW on the stand-in against its 100 nW budget (F3). Open.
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
   * - F1
     - Every transient that carries the kit's logic cells stops with 'timestep too small', and a retry loop of option sets only multiplies the CPU time.
     - blocks every dc and bias row
     - The kit's model stays in the sign-off and those rows are 'tool:' rows. A make target builds the partition model from the kit's own source with the constant partition, and bench/standin.py runs the same bench code on it with one option set, compares each figure with the locked limit and fails CI on a miss that signoff/pending does not list. bench/partition_check.sp checks both models on one deck.
     - partition check: delay, switching charge and leakage of a flip-flop fed by the shifter agree to 0.0% at tt, ss_cold and ff_hot. The stand-in runs at tt in CI; the other corners and samples are make standin.
   * - F2
     - Long time steps hold latches at their metastable point and let flip-flops change state between clock edges.
     - corrupts codes and power
     - chgtol=1e-16 in every bench with storage cells, a 20 ns maximum step, and a frame fails when a logic output moves away from a clock edge or the logic rail draws more than 1 uA for 1 us away from the edges.
     - step study at tt: 10 ns and 20 ns give code 512, 10 compares and 130.85 and 130.96 nW; 50 ns to 200 ns corrupt the sequence. The ss_cold pair could not run (F5).
   * - F3
     - Latches and flip-flops clocked on both edges draw 138 nW from VDDL.
     - blocks power_typical
     - sar_logic and bias_ctrl rewritten on flip-flops with kit clock gates; Liberty budget flip-flop by flip-flop. bias_ctrl takes its frame start from sar_logic (FRAME_START) instead of its own counter, and each shifted decision goes through one buffer.
     - logic_power, tt, gate netlists, stand-in: 124.0 nW before the frame-start change (80.2 nW sar_logic, 43.9 nW bias_ctrl), 111.1 nW after it (79.0 and 32.0 nW), and 109.7 nW with DIV_EN taken from the divider register (78.1 and 31.6 nW, 29.4 nW of it leakage), against 100. Open.
   * - F4
     - Races in the latch sequencer start a frame late and drop a compare.
     - blocks the dc rows
     - Synchronous logic, a Gray-coded frame counter, every gated clock from sg13g2_lgcp_1, a non-overlapping pump phase pair from cross-coupled NOR gates.
     - Icarus on the gate netlist: ten compares and one DONE a frame over 20 frames, SAMPLE falling at the start of clock 4. The stand-in frame at tt shows 10 compares and SAMPLE falling 0.5 ns after its edge.
   * - F5
     - Each dc frame starts with an unsettled bias loop.
     - blocks the dc rows
     - dc_sweep finds the balance point in its own replica sweep, starts VB there with the held capacitors' charge given, fails a frame whose VB does not start there, and runs a lead-in frame, because reset puts bias_ctrl in coarse gear.
     - Frame at tt: VB starts at 0.1930 V, replica 0.15% of VDD from VDD/2 at the first compare. At ss_cold the operating point does not converge yet and the frame fails. Open.
   * - F6
     - The shifter's output floats on the supply ramp.
     - blocks bias_settle
     - A keeper on the Wilson mirror's node A, fed through a limiter whose gate is on the core rail.
     - level_up_ramp: within 6.3, 8.7 and 7.1% of a rail at tt, ss_cold and ff_hot. At ss, 0 C, 0.30 V with VDDL 1.32 V it stops switching (doc/crossings.md). Open there.
   * - F7
     - The comparator misses its phase at ss_cold and puts 9 to 11% of parasitic on the top plate.
     - blocks dc_decided and the range
     - nmos path for the MSB, pmos path for the later bits, a latch that rests low, tail driven by core-rail inverters.
     - comparator_timing at ss_cold: 98.96% of the phase for 0.03 LSB, tail dip 24.9 mV; parasitic 4.8 to 6.0%; noise 156.0 to 168.5 uV. The two paths' offsets differ and the 4% parasitic is missed. Open.
   * - F8
     - The review table's R10 and R11 cells repeated R1's text.
     - documentation
     - Each cell names its own run.
     - This table.
   * - F9
     - The block runs carry kit cells and one stops on the kit's model.
     - model parameters at ss_cold
     - comparator_timing keeps the kit clock gate and inverter and loads the shifters with the flip-flop's D-pin gates.
     - comparator_timing runs to its end at tt, ss_cold and ff_hot on the kit's model. dac_step and hold_droop still carry kit buffers.
   * - F10
     - The loop's latency rests on an unmeasured replica.
     - blocks replica_centre at ss_cold
     - Replica time constant measured, and the replica made of eight unit inverters, because one unit took 121 us at ss_cold.
     - replica_step: 0.62, 34.8 and 0.026 us at tt, ss_cold and ff_hot; the loop bench settles at these time constants. The eight units draw 91.6 nA at tt. Open for power.
   * - F11
     - The bulk's range cannot balance the replica at sf and fs.
     - outside the sign-off corners
     - None within a bulk range of VSS to VDD; the crossings show the blocks with VB at its rail.
     - doc/crossings.md: with VB at the rail the comparator decides within 1.43 us at sf and 0.59 us at fs; the bias loop itself was not run there.
   * - F12
     - The dc frame's operating point with both rails up has no solution that ngspice finds, at codes 32 and 512 at tt and at ss_cold (doc/notes/dc-frame-operating-point.md).
     - blocks every dc row
     - The frame starts at zero supply and raises VDDL, then VDD, during reset; an ideal switch in the bench holds VB at its balance point until 1 us before the first clock edge, where dc_sweep checks it.
     - Stand-in, schematic: the operating point converges at tt (code 32) and ss_cold (code 512); the ss_cold frame at code 512 reads 512. The sweep at tt reads all 16 inputs, 0.46 LSB from a least-squares line after offset and gain removal, no non-monotonic step (dc_sweep, stand-in, schematic, .ci/run on a clean clone).
   * - F13
     - On the supply ramp the shifter's 0 read as "down" against the reset state "up", a false reversal that took the gear to fine at the first clock (doc/notes/bias-loop-not-settling-on-stand-in.md).
     - blocks bias_settle
     - The bias decision crosses as LOW (VREP below VMID), from the latch's other node, so the ramp's 0 agrees with the reset state. The port HIGH of the architecture's port list is LOW here.
     - bias_startup, tt nominal, stand-in, 0.5 ms: the gear stays coarse from reset to the first reversal at about 270 us, and the replica is first in its band at 0.25 ms (it was 0.72 ms).
   * - F14
     - With a 5 fF fine pump the loop tracks VMID's drift at about 0.75 of its slew, so runs of agreeing decisions reach the coarse rule and one coarse step puts VREP 9.7% of VDD from VDD/2 (tt, sample 1, stand-in).
     - blocks replica_centre
     - Fine pump 10 fF, step 1/200 of VB, in place of the architecture's 1/400. The loop bench gains a wandering balance point.
     - make bias-ctrl-loop: the loop holds a balance point that wanders at 0.00094 VDD a clock with no run of 32 (gains 5 and 7); the gear slip that brings coarse back after 16 decisions is caught in a case that wanders at 0.002. bias_startup, tt, 6 samples, stand-in: every sample still ran to 2.6 ms, all its excursions in the refresh phases (F15).
   * - F15
     - With one divider switch TAP floats to VDD between refreshes, and each refresh put 7.5 mV on VMID, which the replica turns into a swing to a rail (doc/notes/vmid-refresh-kick.md).
     - blocks replica_centre, bias_settle
     - A top switch on the divider, so that TAP keeps a level near VDD/2 while the divider is off. TAP then floats to wherever the two off switches' leakage balances (0.2 VDD at ff_hot), so DIV_EN became the frame-start decode itself, on for the whole frame-start clock, and the VMID switch is 0.3u/0.25u, half its gate area.
     - bias_startup, tt nominal, stand-in, 0.5 ms, top switch only: in the band from 0.25 ms, out again at the refresh at 406 us (22.9% of VDD). vmid_refresh, schematic, kit's model: the refresh kick at ff_hot fell from 14.91 to 0.955 mV and the turn-off step at tt from 0.196 to 0.034 mV. On the extracted core the loop is held off by the wiring's coupling instead (F16). Open.
   * - F16
     - The drawn core couples the 1.2 V controls and the bias comparator's switching nodes into VB, VMID, SMID and SREP (6 to 17 fF each, where the schematic estimated 0.5 to 5 fF to VSS), so VB moves 3.7 mV at every PUMP_PRE edge, VMID 5.5 mV at MID_TRACK's falling edge, and the sampled pair takes an offset of tens of millivolts (doc/notes/core-coupling-into-bias-loop.md).
     - blocks replica_centre, bias_settle
     - Not yet: the quiet nets' columns and tracks between VSS shields and away from the controls, the sampled pair drawn symmetric, and more current in the bias comparator at ss_cold.
     - bias_startup, nominal, extracted core, stand-in, 2.6 ms: 31.8% of VDD at tt, 27.4% at ff_hot, and at ss_cold the bias comparator undecided and VB run to VSS. Open.
   * - F17
     - On the extracted core a DAC select flip-flop followed its D input 95 ns after its clock edge, as CMP_P fell with the comparator's reset, and the stand-in sweep stopped (doc/notes/dac-select-after-edge.md).
     - blocks every dc row on the stand-in
     - reltol=1e-4 in the sign-off options, as on the logic power bench, where it removed the same state change.
     - dc_sweep, tt, extracted core, stand-in, .ci/run on a clean clone: the run of codes 288 and 352 failed at 486.35 us. Not rerun with reltol=1e-4. Open.
   * - F18
     - With the first cut's latch resting at VSS, the second path to fire turned on the lifts of the losing side too, which overpowered its 1 um latch nmos: at tt both outputs ended at 0.32 V and the decision was undone 5 us later, and at ff_hot no decision was made (doc/notes/comparator-lift-fight.md).
     - blocks every decision, and 16 pC a decision of contention current at tt
     - A 6 um latch nmos (l = 1 um) that beats both lifts of its side at every corner, and each output cutting the pull-down of the other side's detectors, so that the losing lifts turn off without a device in the lift path.
     - comparator_timing, schematic, kit's model: slowest 0.03 LSB decision 4.447 us at ss_cold, 0.103 us at tt, 0.013 us at ff_hot, and in none of the 32 phases at any corner did the losing output cross VDDL/2 (doc/block_runs.md, Comparator timing). Closed.
   * - D1
     - The MSB is decided on the nmos pair at VDD/2 and every later bit on the pmos pair at VDD/4 and below, and on six mismatch samples the two thresholds differ by 1 to 9.5 LSB, a dead band or missing codes at mid-scale that no dc input reaches.
     - blocks model_sndr on mismatch, and mid-scale codes
     - Split-capacitor switching that holds the array's common mode, so that one input pair decides every bit.
     - Later: the threshold staircase on 6 samples, the mid-scale frames before and after the change, and core_decision at 0.03 and 0.01 LSB.
   * - D2
     - The bias comparator and its sampled pair are drawn without symmetry. SMID couples 6.1 fF to CKB and SREP none, SREP 6.1 fF to O2 and SMID none, so the pair works with tens of millivolts of offset, and a VMID step of more than about 0.5 mV spends the band through the replica's gain of about 45.
     - blocks replica_centre, bias_settle, and every dc frame on the extracted core
     - The bias comparator rebuilt on an nmos pair with a latch lifted from its drains, drawn with its latch and sampled pair mirrored about one axis, each quiet track between VSS shields, and the divider, hold and pumps moved off the bias columns. VMID is held on 8 pF, so that a refresh lands within 0.5 mV (doc/notes/bias-block-drawn-mirrored.md, doc/notes/vmid-hold-drift.md).
     - make layout (layout/coupling.py on the extraction, design 5af57fa): SREP and SMID carry 25.04 and 25.08 fF of wiring, at most 0.234 fF to any switching net (SMID to CKB was 6.1 fF), and every coupling of the bias comparator's mirrored pairs above 0.1 fF is within 3.1% of its twin, so the script's 10% limit is on. bias_decision, extracted core, kit's model (signoff run signoff/core.toml at 5af57fa): 2 mV decided in 5.418 us at ss_cold, 0.200 us at tt, 0.022 us at ff_hot, and the swapped-input fault caught at every corner. vmid_refresh, schematic, 8 pF: -0.080, -0.023 and -0.399 mV at tt, ss_cold and ff_hot. bias_startup, extracted core, stand-in, with VB on 3.8 pF, a 25 fF up and 10 fF down fine pump and VMID tracked through the coarse gear: the band held on all 18 runs (tt, ss_cold and ff_hot, samples 1 to 6), settling in 0.153 to 0.713 ms, the replica at most 6.93% from VDD/2 over the window's second half, VMID's refresh steps at most 0.46 mV (ff_hot sample 6) (bench/standin.py --corner C --bench bias_startup --sample N; figures in signoff/pending). make standin-fault: on a copy with the bias comparator's inputs swapped the replica missed at 48.98% of VDD (tt, sample 1, extracted core, stand-in), so the fault is caught on the stand-in too. Closed.
   * - D3
     - dc_typical was met on the stand-in before the core was drawn into the benches (0.4627 LSB), and on the extracted core its pending row went back to not yet met, so CI passed with no figure for the main row.
     - a met row can regress unseen
     - The stand-in treats a row as binding at every corner that its pending row names after "binding on the stand-in at", so a failed run of its bench fails CI there. dc_typical, dc_corners, dc_monotonic and dc_decided are binding at tt.
     - .ci/run on a clean clone of 33311be: the replica drifted from about 1% to 8.03% of VDD within two frames and the sweep stopped. .ci/run on a clean clone of 81c945e, with the redrawn bias block: dc_typical 1.782 LSB at tt on the extracted core, binding, the replica within 1.33% of VDD at every first compare. .ci/run on a clean clone of 7f904ad: dc_typical 1.974 LSB at tt (extracted core, stand-in), met, with the two clipped end codes setting most of it (the gain of 1.069 comes from the top-plate parasitic, whose range rule goes with the array of D1), and bias_startup at tt sample 1 binding beside it (7.952%). Closed.
   * - D4
     - The frame's quiet-current rule (1 uA on the logic rail) is below the logic's own leakage at ff_hot, where a frame on the kit's model failed it at 1.056 uA.
     - blocks the dc rows at ff_hot
     - The rule compares each frame's quiet current with the logic rail's current between 1.5 and 1.95 us of the same run, with the logic in reset and both rails up, and fails a frame more than 1 uA above it. A run whose reset window cannot be measured fails (doc/notes/quiet-current-rule-at-ff-hot.md).
     - make dc-ff-hot-quiet (ff_hot, code 512, extracted core, stand-in): before the redraw 820.9 nA in reset and 935.0 nA quiet (40 ns), met, but the frame failed its gear check; on 5af57fa it failed the gear check again because VMID's `.ic` was lost in the transient operating point at zero supply, and with VMID held at VDD/2 until 4 us (7f904ad, 80 ns) the frame passed every check: code 513 for the centre of 512, replica 0.27% of VDD at the first compare, 828.81 nA in reset and 956.96 nA quiet, 128 nA above it (doc/notes/bias-loop-coarse-through-first-frame-at-ff-hot.md). Closed.
   * - D5
     - Power is 180.6 nW at tt against 150 nW, of which the logic takes 109.7 nW against its 100 nW budget and the eight-unit replica 32 nW against 1 nW.
     - blocks power_typical
     - A power table by block and the design brought under 150 nW with each block's budget beside its figure.
     - Later.
   * - D6
     - The crossings found the level shifter dead at ss, 0 C, 0.30 V with VDDL at 1.32 V, and comparator_noise at 187 to 208 uV at ss, sf and fs at 70 C and 0.30 V, both inside the specified range.
     - blocks the noise row at its worst corner and the shifter over the range
     - A shifter that switches over both rails' whole range and a comparator that meets 170 uV at 70 C and 0.30 V, each case a row of its own configuration.
     - Later.
   * - D7
     - .ci/run took 1 h 47 min 44 s on a clean clone, 12 minutes inside CI's limit, most of it in kit-model runs that cannot give a figure and in the stand-in's frames at about 1,570 s of CPU each.
     - CI near its limit
     - The kit-model runs of dc_sweep and bias_startup are cut at 10 minutes, and every bench's CPU time is kept in doc/block_runs.md. Each dc run now measures its two frames from the release of reset with no lead-in frame, since the loop leaves coarse gear within the first frame's track clocks, and the frame's maximum step is the largest that halving did not move (doc/block_runs.md, Maximum time step of the dc frame).
     - .ci/run on a clean clone of 62c530b: signoff/adc.toml's spec check took 1,353 s, where it took about 57 minutes before, and the whole run passed in 5,989 s (1 h 40 min), set by the stand-in's sweep of eight runs of three frames each. .ci/run on a clean clone of 81c945e passed in 4,716 s (78.6 min), the stand-in's sweep taking 28,759 s of CPU. The run of codes 32 and 96 without a lead-in read 0 and 67, as before, in 3,251 s of CPU at 20 ns (tt, extracted core before the bias comparator was redrawn, stand-in), about a third less than with its lead-in frame. .ci/run on a clean clone of 7f904ad, with the stand-in's bias_startup at tt added, passed in 4,143 s (69.0 min), one outside run sharing the cores for its first 23 minutes. On a clean clone of 4ae8bb4, alone on the machine, it passed in 4,336 s (72.3 min). Under 85 minutes, and open until the model and the logic's flow run in it under 95.
