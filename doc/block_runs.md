# Block runs

These runs sit outside the sign-off. Each is a make target, and its figures below were read from its own output. Every figure is on the schematic. The drawn blocks (comparator, bias generator, core inverter) carry no wire estimates, because the converter's benches simulate the drawn core's extraction; the other blocks keep their estimates. CPU times are user seconds of the whole `signoff sim` command on one thread.

## DAC step

`make dac-step` runs bench/dac_step.sp through bench/dac.toml at each corner. Both arrays, 18 DAC drivers fed by kit buffers, the sampling switches and the comparator as the top-plate load are simulated. The MSB plate of one side falls first, and the next plate of the other side 50 us later, so each step is judged against a settled line. The limit of each step error is 0.25 LSB at 5 us.

| Corner | Track error (LSB) | Plates back at VDD (us) | MSB step error (LSB) | MSB-1 step error (LSB) | Top-plate parasitic p | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.0029 | 1.32 | 0.0022 | 0.0008 | 10.10% | 23 |
| ss_cold | 0.0112 | 10.26 | 0.0517 | 0.0052 | 9.06% | 24 |
| ff_hot | 0.0065 | 0.42 | 0.0039 | 0.0114 | 11.37% | 23 |

These figures are of the first comparator. With the present comparator dac_step gives a top-plate parasitic of 5.435% (tt), 4.824% (ss_cold) and 6.118% (ff_hot); the step errors were not tabulated again. The steps settle with margin at every corner. The top-plate parasitic misses its limit of 4% at every corner. Most of it is the gate of the comparator's input pair (4 devices of 70u/0.2u, about 170 fF a side), with 40 fF of array wiring and 20 fF of route estimated. With a 15 fF estimate in place of the comparator, p was 2.4 to 3.0% in the same bench.

## Hold droop

`make hold-droop` runs bench/hold_droop.sp at ff_hot over 125 us, with the partner plate at the same level so that the common drift cancels.

| Case | Droop (LSB) | Budget (LSB) |
|---|---|---|
| top plate at 10 mV, input at VDD | 0.179 | 0.25 |
| top plate at VDD, input at 10 mV | -0.093 | 0.25 |

The run took 8 s.

## Comparator timing

`make comparator-timing` runs bench/comparator_timing.sp. Every decision has one 6.25 us clock-high phase: 0.5, 0.25, 0.03 and 0.01 LSB of each sign at common modes of VDD/2, VDD/4, VDD/8 and VDD/32, 32 decisions. CK comes from a kit clock gate and CKB from a kit inverter, both shifters are loaded by the two gates that a flip-flop's D pin drives, because the kit flip-flop stopped the kit's model at ss_cold (Timing bench stops at the first shifter edge into the kit flip-flop), and VB starts from an initial condition at the balance point. decision_pct covers 0.5, 0.25 and 0.03 LSB. The comparator's schematic carries no wire estimates, since the drawn core's extraction carries its wiring. comparator_noise is run through bench/comparator.toml and through signoff/adc.toml, whose simulator options differ, and core_decision through signoff/core.toml on the extracted core (0.5 LSB of each sign at VDD/2 and VDD/4). The figures below are for the comparator of Comparator with an nmos and a pmos first stage, with the kit's model.

| Bench | Netlist | Figure | ss_cold | tt | ff_hot |
|---|---|---|---|---|---|
| comparator_timing | schematic | slowest decision, 0.03 LSB and above | 4.447 us (VDD/4) | 0.103 us (VDD/2) | 0.013 us (VDD/2) |
| comparator_timing | schematic | decision_pct | 71.15 | 1.64 | 0.21 |
| comparator_timing | schematic | MSB, slowest at VDD/2 | 3.023 us | 0.104 us | 0.014 us |
| comparator_timing | schematic | slowest 0.01 LSB | 4.496 us (VDD/4) | 0.104 us | 0.014 us |
| comparator_timing | schematic | tail_dip_mv | 27.21 | 29.16 | 26.77 |
| comparator_timing | schematic | bulk_drift_mv | 9.91 | 14.76 | 42.48 |
| comparator_noise (bench/comparator.toml) | schematic | noise_uv | 162.38 | 160.75 | 168.84 |
| comparator_noise (signoff/adc.toml) | schematic | noise_uv | 162.38 | 160.75 | 169.01 |
| core_decision | extracted | MSB (VDD/2) | 4.928 us | 0.163 us | 0.019 us |
| core_decision | extracted | VDD/4 | 5.996 us | 0.120 us | 0.013 us |
| dac_step | schematic | parasitic_pct | 4.824 | 5.435 | 6.118 |

Every decision has the right sign, and no 0.01 LSB decision is left undecided. The tail dip at tt is 0.84 mV under its 30 mV budget. The drawn core decides VDD/4 at 96% of the phase at ss_cold, and the noise at ff_hot is 1 uV under its limit, so neither has much margin (Drawn comparator missed its phase at ss_cold).

| Run | CPU (s) a corner, ss_cold / tt / ff_hot |
|---|---|
| comparator_timing, bench/comparator.toml | 44.6 / 46.7 / 53.1 |
| comparator_noise, bench/comparator.toml | 50.6 / 51.3 / 58.7 |
| comparator_noise, signoff/adc.toml | 46.6 / 46.1 / 42.9 |
| dac_step, bench/dac.toml | 24.9 / 28.9 / 29.0 |
| signoff run signoff/core.toml (DRC, LVS, extraction, core_decision at three corners) | 565 in all, 193 s of wall time |

The CPU times are user seconds of the whole command on one thread a simulation. The core run simulates its three corners at once. With the measured p, the DC end inputs clear the range rule with room for 4.1, 2.8 and 0.9 mV of offset at ss_cold, tt and ff_hot. The MSB is decided by an nmos pair and every later bit by a pmos pair, so the offset difference of the two paths (about 2.4 mV, one sigma, from the kit's matching figures) acts like an error of the MSB capacitor, and no trim removes it. The comparator puts about 213 um of pmos width on VB.

## Level shifter on the ramp

bench/level_up_ramp.sp (`signoff sim bench/level_up.toml level_up_ramp --corner X`) ramps VDD from 0 in 100 us with VDDL on, the input following a decision latch, and the output loaded by a flip-flop's D-pin gates. Each case starts once with the output low and once high.

| Corner | Worst distance from a rail, start low / high | Rise delay | Fall delay | VDDL power | VDD power | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 6.3% / 6.3% | 12.6 ns | 21.8 ns | 3.92 nW | 0.10 nW | 8 |
| ss_cold | 4.9% / 8.7% | 51.8 ns | 343 ns | 4.92 nW | 0.06 nW | 9 |
| ff_hot | 7.1% / 7.1% | 6.0 ns | 6.0 ns | 19.07 nW | 1.25 nW | 8 |

The output holds within 10% of a rail through the ramp at every corner. The power is for an input toggling at 80 kHz, about four times the converter's own activity.

## Replica step response

bench/replica_step.sp steps VB by VDD/400 and VDD/25 at the balance point with the sampled pair's switch on. With the eight-unit replica the time constant is 0.62 us at tt, 34.8 us at ss_cold and 0.026 us at ff_hot, and the gain dVREP/dVB is -4.1 to -4.5 (doc/notes/replica-step-response.md). The single unit of the first cut took 121 us at ss_cold.

## Maximum time step of the dc frame

bench/step_study.py runs the whole converter on the rebuilt partition model, a lead-in frame and one frame at the centre of code 512, at several maximum steps (schematic, tt, `method=gear chgtol=1e-16 gmin=1e-15`).

| Maximum step | Code | Compares | Logic rail | Core rail | Replica at the first compare | CPU (s) |
|---|---|---|---|---|---|---|
| 10 ns | 512 | 10 | 130.85 nW | 43.78 nW | 0.15% | 1976 |
| 20 ns | 512 | 10 | 130.96 nW | 43.78 nW | 0.15% | about 1260 |
| 50 ns | no frame: SAMPLE fell at 280 us instead of 242.5 us | | | | | about 900 |
| 100 ns | 11 compares, and a DAC line moved at 343 us, away from every clock edge | | | | | about 800 |
| 200 ns | 11 compares | | | | | about 800 |

20 ns was the largest step whose results did not move when it was halved, so dc_frame and bias_startup both took it. The same pair of runs at ss_cold could not be made, because the frame's operating point there did not converge (VB started at 0.048 V against 0.216 V). The first 60 us of the frame took 204 s with KLU and 211 s with the default solver, so the solver was left as it was.

With the benches on the extracted core, reltol=1e-4 in the options (`method=gear chgtol=1e-16 gmin=1e-15 reltol=1e-4`) and every frame measured from the release of reset, the study was repeated at tt on one frame at the centre of code 512 (bench/step_study.py, stand-in, extracted core, 206 us a run). The runs shared the machine's 8 cores with up to seven other ngspice runs.

| Maximum step | Code | Compares | Logic rail | Core rail | Replica at the first compare | Leakage in reset | Quiet logic current | Time points | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 20 ns | 512 | 10 | 126.208 nW | 55.137 nW | 4.21% | 29.90 nA | 139.17 nA | 28,125 | 1,746 |
| 40 ns | 512 | 10 | 126.201 nW | 55.128 nW | 4.21% | 29.87 nA | 139.17 nA | 23,290 | 1,619 |
| 80 ns | 512 | 10 | 126.168 nW | 55.120 nW | 4.21% | 29.84 nA | 139.17 nA | 20,985 | 1,429 |
| 160 ns | 512 | 10 | 127.392 nW | 55.123 nW | 4.23% | 29.84 nA | 139.17 nA | 19,696 | 1,558 |

Halving 80 ns to 40 ns moved no code or compare count and moved the rail powers by less than 0.03% (40 to 20 ns by less than 0.01%), while 160 ns moved the logic rail by 1% and cost more than 80 ns. dc_frame therefore takes 80 ns, which was checked at tt on this frame alone. It saves only 18% of a frame against 20 ns, because the step is set by the error control at the edges more than by the limit: at 40 ns the median step is 26 ps, the steps at the limit are 20% of the points and cover most of the time between edges, and every clock still takes 1,100 to 2,000 points. The same 40 ns frame with `.options klu` added to a copy of its deck read the same code, compares and rail powers (126.202 and 55.127 nW) and took 1,824 s of CPU, 13% more, so the default solver stays. The point limit (500 a microsecond against the 113 that the frame takes) and the 44 saved vectors (an 8.4 MB raw file) cost nothing measurable. The options line stays as it is (reltol=1e-4, doc/notes/dac-select-after-edge.md), so the frame's cost now lies in its edges and in the number of frames, not in a simulator setting.

## Replica balance point

`make replica-balance` sweeps VB of one core_inv with its input at VDD/2 (bench/replica_balance.sp) and prints the bulk voltage at which its output sits at VDD/2. The design window is 0.4 to 0.85 VDD at every corner. Each run takes under a second.

| Corner | VB0 (V) | VB0 (of VDD) |
|---|---|---|
| tt | 0.193 | 0.551 |
| ss_cold | 0.216 | 0.721 |
| ff_hot | 0.317 | 0.705 |

## VMID refresh

`make vmid-refresh` runs bench/vmid_refresh.sp on the bias_gen schematic with the kit's model: ideal switch controls as bias_ctrl drives them, the pumps idle and a transconductance on VB in place of the loop. refresh_step_mv is VMID's change from just before the refresh to its end, which must stay within 0.5 mV because the replica turns it into about 45 times as much at VREP. The bench measures the twelfth frame's refresh, by which the frame-to-frame drift has settled to within 0.01 mV. Each run takes 33 to 39 s of CPU.

| Corner | Hold | refresh_step_mv | refresh_kick_mv | turnoff_step_mv | tap_floating_share | CPU |
|---|---|---|---|---|---|---|
| tt | 1 pF | -0.354 | 0.383 | -0.031 | 0.474 | 36.8 s |
| tt | 8 pF | -0.080 | 0.060 | -0.007 | 0.474 | 39.5 s |
| ss_cold | 1 pF | -0.174 | 0.407 | 0.101 | 0.482 | 33.6 s |
| ss_cold | 8 pF | -0.023 | 0.055 | 0.013 | 0.482 | 34.8 s |
| ff_hot | 1 pF | -1.720 | 0.919 | -0.013 | 0.195 | 39.3 s |
| ff_hot | 8 pF | -0.399 | 0.066 | -0.010 | 0.195 | 38.7 s |

The 1 pF rows are the hold before xcmid1 and xcmid2 replaced it, run on a copy of spice/bias_gen.spice with the same bench. When the bench measured the fifth frame, it read a refresh_step_mv of -0.904 mV at tt, -0.038 mV at ss_cold and -1.752 mV at ff_hot on the 1 pF hold (about 13 s of CPU each), because the .ic on VMID does not reach the capacitor's own node behind the kit's series resistor. VMID then started from 0 V and was still settling. The hold and its drift are described in doc/notes/vmid-hold-drift.md.

With the divider on for one phase and xnmid at 0.3u/0.5u the same bench gave a kick of 14.91 mV at ff_hot, where TAP floats to 0.2 VDD between refreshes (doc/notes/vmid-refresh-kick.md).

## Bias control loop

`make bias-ctrl-loop` runs the Icarus bench rtl/tb_bias_ctrl.sv under pytest. It closes the loop through a real-number replica, VREP = VDD/2 - gain (VB - VB0), with a first-order lag of time constant tau, and fails on a coarse step after the first reversal that 32 agreeing decisions did not precede, on any overlap of a precharge and a share enable, and on a divider phase out of its place (frame clock 1 in fine gear, every clock in coarse gear). Each case ran 600 clocks with a band of 3% of VDD, on the RTL, with VB on 3.8 pF, the fine pump at 25 fF up and 10 fF down and the coarse pair at 160 fF. Every case below passed.

| Gain | VB0 (of VDD) | tau 1 us: clocks to settle / worst % | tau 4 us | tau 10 us |
|---|---|---|---|---|
| 2 | 0.1 | 8 / 1.17 | 8 / 1.10 | 52 / 1.01 |
| 2 | 0.5 | 17 / 0.65 | 25 / 0.46 | 26 / 0.70 |
| 2 | 0.9 | 53 / 0.47 | 53 / 0.34 | 54 / 0.26 |
| 5 | 0.1 | 39 / 2.93 | 39 / 2.75 | 54 / 2.53 |
| 5 | 0.5 | 17 / 1.62 | 32 / 1.15 | 33 / 1.75 |
| 5 | 0.9 | 55 / 1.17 | 55 / 0.86 | 56 / 0.64 |

At the measured time constants of the eight-unit replica (0.026 us at ff_hot, 0.62 us at tt, 34.8 us at ss_cold) the loop settles in 8 to 84 clocks with a worst error of 2.94% of VDD and no coarse step in the window. With a balance point that wanders in a triangle at 0.00094 VDD a clock (the drift that VB had to follow on the stand-in at tt before VMID was held on 8 pF), it settles in 19 and 20 clocks with a worst error of 2.04% (gain 5) and 2.85% (gain 7) and a longest run of 11 agreeing decisions. At gain 5 and VB0 = 0.1 VDD the up capacitor is bounded: with 30 fF that balance point failed at every tau (worst 3.04 to 3.49% of VDD, or 179 clocks to settle at 34.8 us), and with 24 fF the case at 34.8 us took 183 clocks against 160, so the bound is not smooth and 25 fF is the largest size that passed every case (copies of the bench with the other sizes). The one-unit replica (121 us at ss_cold) misses its band without cycling through the coarse gear, so its case is a listed miss (tests/misses.md).

With 10 fF each way on 2 pF (the design before VB's hold was enlarged) the same table read 3 to 80 clocks and at most 2.49% at the measured time constants.

## Whole converter on the stand-in

`bench/standin.py --corner tt --bench dc_sweep`, run by `make check` in .ci/run on a clean clone, ran dc_sweep on the rebuilt partition model at tt, schematic, 20 ns step: 8 runs of a lead-in frame and two measured frames, 27,101 s of CPU in all beside the two sign-off runs (83 min for the whole .ci/run).

| Input code | 32 | 96 | 160 | 224 | 288 | 352 | 416 | 480 | 544 | 608 | 672 | 736 | 800 | 864 | 928 | 992 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Output code | 6 | 73 | 141 | 208 | 276 | 343 | 411 | 478 | 546 | 613 | 681 | 748 | 816 | 884 | 951 | 1019 |
| Replica at first compare (% of VDD) | 3.21 | 0.52 | 2.46 | 0.61 | 2.27 | 1.24 | 1.98 | 1.02 | 1.88 | 1.14 | 2.12 | 1.46 | 2.39 | 1.73 | 2.51 | 1.83 |

error_lsb 0.4627 from a least-squares line after offset and gain removal, gain 1.055 (the top-plate parasitic), no non-monotonic step, no end code, slowest decision 2.24% of its phase, no unresolved decision, power 180.6 nW (136.7 nW from VDDL, 43.7 nW from VDD, 0.19 nW of clock drive), logic rail quiet current at most 233 nA. The first frame of each run reads the replica further from VDD/2 than the second because the loop is still walking back the coarse step that reset gives it in the lead-in. With one divider switch, at the bottom, the same sweep (dc_sweep, tt, schematic, stand-in, 21,659 s of CPU) read the same 16 codes, with the replica 4.2 to 5.4% off at each run's first frame.

The figures above are of the schematic with wire estimates. With the benches on the extracted core, .ci/run on a clean clone gave no figure: the run of codes 288 and 352 failed when DAC_N_5 rose 100.6 ns after its clock edge (doc/notes/dac-select-after-edge.md), and the sweep stopped its other runs after 26,618 s of CPU in all. The same bench code on the kit's model stopped with "timestep too small" at 67.5 us at tt and 10.97 us at ss_cold on the extracted core; at ff_hot its first run had not ended when the spec check reached its 3600 s limit. A single ff_hot frame on the kit's model (schematic with estimates, a lead-in and the centre of code 512, VB started at a guessed 0.31 V) ran to its end in 1,878 s of CPU, read 514 and drew 1.056 uA from the logic rail over 1 us away from the clock edges, above the 1 uA rule.

### Frames from the release of reset

Each run of dc_sweep converts its two inputs in the first two frames after reset, with no lead-in frame. Reset leaves bias_ctrl in coarse gear with its step register at step up, and the bench holds VB at the balance point until 4 us. The gear register selects fine gear at the first reversal, so from the balance point the loop needs at most two decisions, taken at the falling edges that end clocks 1 and 2 (11.25 and 23.75 us). Either the first decision steps down, or it takes one coarse step up (about 7% of VDD at VREP at tt) and the second one reverses. The first frame's three track clocks hold three decisions before its first compare at 42.5 us, so they are the whole lead-in. Coarse gear cannot return within a run, because the gear rule needs a whole frame without a reversal after another one. A frame fails when GEAR is still high at its first compare, and the replica check at that compare is unchanged. A frame's figures are taken over the 16 clocks from its clock 1, because reset holds clock 0 of the first frame. A run simulates 406 us where it took 593.5 us.

The logic rail's current between 1.5 and 1.95 us, with the logic in reset and both rails up, is printed with every frame as its leakage, and a frame fails when its quiet current is more than 1 uA above it (doc/notes/quiet-current-rule-at-ff-hot.md).

The sweep's first run, codes 32 and 96, was rerun this way (bench/step_study.py, tt, extracted core, stand-in, 20 ns step). It read 0 and 67, the codes that the same run's two measured frames read after a lead-in frame in .ci/run on a clean clone of 33311be, before reltol=1e-4 joined the options. The first decision stepped down, so GEAR fell at 11.25 us and no coarse step was taken. The replica sat 5.02% and 0.94% of VDD from VDD/2 at the two first compares, the logic rail drew 124.9 and 128.1 nW and the core 54.1 and 52.7 nW, and the leakage in reset was 29.90 nA. The run took 3,251 s of CPU (54,806 points). The frame at the centre of code 512 alone took 1,746 s at the same step, so dropping the lead-in frame saves about 1,600 s of a run of about 4,900 s, a third, or about 13,000 s over the sweep's eight runs. This saving is estimated from those two runs and was not measured on a paired run with a lead-in.

Before the bias comparator was redrawn, `make dc-ff-hot-quiet` ran one such run at ff_hot, the centre of code 512 (stand-in, extracted core, 40 ns step). It took 1,437 s of CPU, and 1,547 s when it was run again with the same figures. The logic rail drew 820.9 nA in reset and 935.0 nA at most over 1 us away from the clock edges in the frame, 114 nA above it, so the frame met the quiet-current rule that the earlier fixed 1 uA limit would have failed. The frame failed its gear check instead: the bias loop stayed in coarse gear through the whole frame, with the replica 30.06% of VDD from VDD/2 at the first compare (doc/notes/bias-loop-coarse-through-first-frame-at-ff-hot.md).

On design 5af57fa the same target failed its gear check again (955.01 nA quiet against 828.82 nA in reset, 1,179 s of CPU at 80 ns): VMID started at 5 mV, because the operating point at zero supply fell back to a transient operating point, which does not keep the deck's `.ic` (doc/notes/bias-loop-coarse-through-first-frame-at-ff-hot.md). With VMID held at VDD/2 through an ideal switch until 4 us, as VB is (7f904ad), the frame passed every check: it read 513 for the centre of code 512 in 10 compares, the replica 0.27% of VDD from VDD/2 at the first compare, the logic rail drew 828.81 nA in reset and 956.96 nA at most over 1 us away from the clock edges, 128 nA above it, within the 1 uA rule, and the frame drew 1,334.9 nW from VDDL and 2,130.9 nW from VDD (make dc-ff-hot-quiet, ff_hot, extracted core, stand-in, 80 ns step, 1,355 s of CPU, 22 min 47 s of wall time beside .ci/run).

## CPU time of the benches

CPU times are user and system seconds of one thread. Each row names the run that gave it. The kit's model cannot carry the benches with logic cells (it stops at a logic edge), so their rows are judged on the stand-in (rebuilt partition model).

| Bench | Model | Netlist | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| dc_sweep, 8 runs of a lead-in and two measured frames | stand-in | extracted core | 37,599 s, stopped when a run failed its replica check | not run | not run | .ci/run on a clean clone of 33311be |
| dc_sweep, same | stand-in | schematic with wire estimates | 27,101 s, every frame | not run | not run | .ci/run on a clean clone, before the core was drawn into the benches |
| dc_sweep, 8 runs of two frames from the release of reset, 80 ns step | stand-in | extracted core, redrawn bias block, 8 pF VMID hold | 28,759 s, every frame, 1.782 LSB | not run | not run | .ci/run on a clean clone of 81c945e |
| dc_sweep, same | stand-in | extracted core, 7f904ad (VB on 3.8 pF, VMID held at VDD/2 until 4 us) | 23,582 s, every frame, 1.974 LSB | not run | one frame at code 512: 1,355 s | .ci/run on a clean clone of 7f904ad; make dc-ff-hot-quiet |
| bias_startup, tt sample 1, in make check | stand-in | extracted core, 7f904ad | 814 s, 7.952%, 0.176 ms | | | .ci/run on a clean clone of 7f904ad |
| signoff run signoff/adc.toml | kit | extracted core | spec check 1,397 s and faults check 71 s of wall time | | | .ci/run on a clean clone of 7f904ad |
| signoff run signoff/core.toml | kit | extracted core | spec check 292 s, faults check 86 s and DRC 15 s of wall time | | | .ci/run on a clean clone of 7f904ad |
| dc_sweep, codes 32 and 96 (40 ns) and codes 288 and 352 (80 ns) | stand-in | extracted core, redrawn bias block | 3,533 s and 3,433 s, replica 0.55 to 1.21% at each first compare | | | bench/step_study.py |
| bias_startup, sample 1, ending once the band has held | stand-in | extracted core, redrawn bias block, VB on 2 pF | 1,910 s (ended at 1.8 ms) | 1,685 s (ended at 1.8 ms) | 2,540 s (to 2.6 ms, band not held) | bench/standin.py --bench bias_startup --samples 1 |
| bias_startup, samples 1 to 6, ending once the band has held | stand-in | extracted core, design 5af57fa (VB on 3.8 pF, 25 fF up and 10 fF down pump) | 826, 1,058, 946, 940, 953 and 1,063 s, every band held (ended at 0.8 to 0.9 ms) | 1,246, not recorded, not recorded, 1,299, 926 and 1,384 s, every band held (ended at 1.3 to 1.4 ms) | 881, not recorded, not recorded, 991, 1,073 and 1,032 s, every band held (ended at 0.9 to 1.0 ms) | bench/standin.py --corner C --bench bias_startup --sample N --threads 1, one run at a time a worktree |
| bias_startup, tt sample 1, on a copy carrying tests/faults/bias_comparator_swapped.patch | stand-in | extracted core, design 5af57fa | 1,795 s, to 2.6 ms: replica_centre 48.98%, missed, so the fault is caught | | | make standin-fault (30 min 14 s of wall time) |
| dc_sweep, one frame | stand-in | extracted core | about 1,570 s | | | the same run, divided by its frames |
| dc_sweep, codes 32 and 96 from the release of reset, 20 ns step | stand-in | extracted core | 3,251 s | | | bench/step_study.py |
| dc_sweep, one frame at the centre of code 512 from the release of reset | stand-in | extracted core | 1,746 s (20 ns), 1,619 s (40 ns), 1,429 s (80 ns), 1,558 s (160 ns) | | 1,437 s (40 ns), failed its gear check; 1,179 s (80 ns, 5af57fa), failed its gear check; 1,355 s (80 ns, 7f904ad), every check passed | bench/step_study.py, make dc-ff-hot-quiet |
| dc_sweep, one frame at the centre of code 512 with its lead-in | kit | schematic with wire estimates | stops at a logic edge | stops at a logic edge | 1,878 s, ran to its end | single runs |
| dc_sweep in signoff/adc.toml | kit | extracted core | stops at 67.5 us | stops at 10.97 us | cut at the bench's time limit of 60 minutes | .ci/run on a clean clone of 33311be |
| dc_sweep in signoff/adc.toml | kit | extracted core | cut at 10 minutes | cut at 10 minutes | cut at 10 minutes | .ci/run on a clean clone of 62c530b, beside the stand-in |
| bias_startup, nominal, to 2.6 ms | stand-in | extracted core | 2,294 s | 2,169 s | 2,135 s | bench/standin.py --bench bias_startup |
| bias_startup in signoff/adc.toml, 6 samples | kit | extracted core | 4 of 6 stop at a logic edge, 2 cut at the time limit of 30 minutes | 6 of 6 stop at a logic edge | 6 of 6 cut at the time limit | .ci/run on a clean clone of 33311be |
| bias_startup in signoff/adc.toml, 6 samples | kit | extracted core | 3 of 6 stop at 106.25 us, 3 cut at 10 minutes | 6 of 6 stop, at 68.75 us or 106.25 us | 6 of 6 cut at 10 minutes | .ci/run on a clean clone of 62c530b |
| comparator_noise in signoff/adc.toml | kit | schematic | 46.1 s | 46.6 s | 42.9 s | signoff run signoff/adc.toml |
| core_decision and DRC, LVS and extraction in signoff/core.toml | kit | extracted core | 565 s in all, 193 s of wall time | | | signoff run signoff/core.toml |
| core_decision, bias_decision, both faults and DRC, LVS and extraction in signoff/core.toml | kit | extracted core, mirrored bias block, 8 pF VMID hold | 1,061 s in all, 491 s of wall time at three jobs (spec 278 s, faults 212 s) | | | signoff run -j 3 signoff/core.toml |
| core_decision, bias_decision, both faults and DRC, LVS and extraction in signoff/core.toml | kit | extracted core, design 5af57fa | 968 s of user CPU in all; spec check 892 s, DRC 255 s and faults check 226 s of wall time | | | signoff run signoff/core.toml at 5af57fa |
| bias_decision, 2 mV of each sign | kit | extracted core, mirrored bias block | 48 to 88 s a corner | | | signoff sim signoff/core.toml bias_decision |
| comparator_timing | kit | schematic | 46.7 s | 44.6 s | 53.1 s | make comparator-timing |
| dac_step | kit | schematic | 28.9 s | 24.9 s | 29.0 s | make dac-step |
| hold_droop | kit | schematic | | | 8 s | make hold-droop |
| level_up_ramp | kit | schematic | 8 s | 9 s | 8 s | make level-up-ramp |
| replica_balance | kit | schematic | under 1 s | under 1 s | under 1 s | make replica-balance |
| vmid_refresh, twelfth frame, 8 pF hold | kit | schematic | 39.5 s | 34.8 s | 38.7 s | make vmid-refresh |
| logic_power, one frame | stand-in | gate netlists | 1,084 s | | | make logic-power |

On the kit's model no run of dc_sweep or bias_startup ends inside CI, so signoff/adc.toml cuts both benches at 10 minutes a run. With the earlier limits (60 and 30 minutes) `signoff run signoff/adc.toml` took about 57 minutes of the 1 h 47 min 44 s of `.ci/run` on a clean clone of 33311be, beside the stand-in's dc_sweep, which finished last. With the 10-minute cut, the spec check of signoff/adc.toml took 1,353 s and the faults check 98 s (.ci/run on a clean clone of 62c530b, beside the stand-in), and signoff/core.toml's spec check 337 s. In that run each of the stand-in's eight frame runs had taken about 1,230 s of CPU in its first 1,957 s of wall time, while the sign-off shared the cores.

The whole `.ci/run` on a clean clone of 81c945e with an empty HOME took 4,716 s (78.6 minutes): signoff/adc.toml's spec check 1,485 s and faults check 93 s, signoff/core.toml's spec check 429 s and faults check 145 s, all beside the stand-in's dc_sweep, which finished last. For about its first 13 minutes two runs outside CI (a stand-in bias_startup and a dc frame study) shared the cores with it.

The whole `.ci/run` on a clean clone of 7f904ad with an empty HOME passed in 4,143 s (69.0 minutes, 26,329 s of user CPU): signoff/adc.toml's spec check 1,397 s and faults check 71 s, signoff/core.toml's spec check 292 s and faults check 86 s, beside the stand-in's dc_sweep at tt (23,582 s of CPU, which finished last) and its bias_startup at tt on sample 1 (814 s). For its first 23 minutes one run outside CI (make dc-ff-hot-quiet, one thread) shared the eight cores with it. The stand-in's sweep took 5,177 s less CPU than on 81c945e, where its frames ran the same 80 ns step; the frame runs were not timed apart, so the cause of the difference is not shown.

The whole `.ci/run` on a clean clone of 4ae8bb4 (a test-name change after 7f904ad) with an empty HOME and no other run on the machine passed in 4,336 s (72.3 minutes, 29,157 s of user CPU) with the same figures: signoff/adc.toml's spec check 1,391 s and faults check 80 s, signoff/core.toml's spec check 326 s and faults check 97 s, the stand-in's dc_sweep at tt 25,811 s of CPU (1.974 LSB) and its bias_startup at tt on sample 1 924 s (7.952%, 0.176 ms). The clone had no ../shared beside it, so the sign-off's lock comparison printed N/A in that run; in the run of 7f904ad it passed.

## Not run yet

The VB load-current run at ff_hot and the bias-comparator timing run at ss_cold have no bench yet. The crossings are in doc/crossings.md.
