# Block runs

These runs sit outside the sign-off. Each is a make target, and its figures below were read from its own output. Every figure is on the schematic (spice/*.spice with its estimated wire loads). CPU times are user seconds of the whole `signoff sim` command on one thread.

## DAC step

`make dac-step` runs bench/dac_step.sp through bench/dac.toml at each corner. Both arrays, 18 DAC drivers fed by kit buffers, the sampling switches and the comparator as the top-plate load are simulated. The MSB plate of one side falls first, and the next plate of the other side 50 us later, so each step is judged against a settled line. The limit of each step error is 0.25 LSB at 5 us.

| Corner | Track error (LSB) | Plates back at VDD (us) | MSB step error (LSB) | MSB-1 step error (LSB) | Top-plate parasitic p | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.0029 | 1.32 | 0.0022 | 0.0008 | 10.10% | 23 |
| ss_cold | 0.0112 | 10.26 | 0.0517 | 0.0052 | 9.06% | 24 |
| ff_hot | 0.0065 | 0.42 | 0.0039 | 0.0114 | 11.37% | 23 |

The steps settle with margin at every corner. The top-plate parasitic misses its limit of 4% at every corner. Most of it is the gate of the comparator's input pair (4 devices of 70u/0.2u, about 170 fF a side), with 40 fF of array wiring and 20 fF of route estimated. With a 15 fF estimate in place of the comparator, p was 2.4 to 3.0% in the same bench.

## Hold droop

`make hold-droop` runs bench/hold_droop.sp at ff_hot over 125 us, with the partner plate at the same level so that the common drift cancels.

| Case | Droop (LSB) | Budget (LSB) |
|---|---|---|
| top plate at 10 mV, input at VDD | 0.179 | 0.25 |
| top plate at VDD, input at 10 mV | -0.093 | 0.25 |

The run took 8 s.

## Comparator timing

`make comparator-timing` runs bench/comparator_timing.sp at ss_cold. It holds the clock high for 18.75 us at a common mode of VDD/2 and for 6.25 us at VDD/4, VDD/8 and VDD/32, with plus and minus 0.25, 0.03 and 0.01 LSB, the real clock path and both shifters loaded by flip-flops. It prints each decision time, the worst share of its allowance (decision_pct) and the tail dip.

| Corner | Result | CPU (s) |
|---|---|---|
| ss_cold | stops with "timestep too small" at 197 us, in the VDD/4 cases; no figure | 71 |
| tt | every decision within 0.128 to 0.240 us, decision_pct 3.83, tail dip 46.9 mV (budget 30 mV) | 122 |
| ff_hot | fails: the wrong output fires at VDD/8, +0.01 LSB | not timed |

Single decisions at ss_cold outside the bench give a first-stage trip 4.6 us after the edge at VDD/2 and about 1 us at VDD/4, and the latch then needs about 5.5 us to resolve 0.01 LSB, so the decisions after the MSB miss the 6.25 us phase there. The sequencer still gives every decision one clock-high phase, including the MSB.

## Replica balance point

`make replica-balance` sweeps VB of one core_inv with its input at VDD/2 (bench/replica_balance.sp) and prints the bulk voltage at which its output sits at VDD/2. The design window is 0.4 to 0.85 VDD at every corner. Each run takes under a second.

| Corner | VB0 (V) | VB0 (of VDD) |
|---|---|---|
| tt | 0.193 | 0.551 |
| ss_cold | 0.216 | 0.721 |
| ff_hot | 0.317 | 0.705 |

## Bias control loop

`make bias-ctrl-loop` runs the Icarus bench rtl/tb_bias_ctrl.sv under pytest. It closes the loop through a real-number replica and fails on any coarse step after the first reversal that 32 agreeing decisions did not precede. The figures below come from `vvp` of the RTL with 600 clocks and a band of 3% of VDD.

| Gain | VB0 (of VDD) | Settled after (clocks) | Worst error after settling (% of VDD) | Coarse steps out of rule | Pump overlaps |
|---|---|---|---|---|---|
| 2 | 0.1 | 3 | 0.45 | 0 | 0 |
| 2 | 0.5 | 17 | 0.16 | 0 | 0 |
| 2 | 0.9 | 56 | 0.45 | 0 | 0 |
| 5 | 0.1 | 22 | 1.12 | 0 | 0 |
| 5 | 0.5 | 19 | 0.41 | 0 | 0 |
| 5 | 0.9 | 58 | 1.12 | 0 | 0 |

The same bench also runs on the gate netlist from `make logic` (gain 2 at 0.1 VDD and gain 5 at 0.9 VDD), under pytest.

## Not run yet

The VB load-current run at ff_hot, the VMID hold run at ff_hot and the bias-comparator timing run at ss_cold have no bench yet. No block has been run at the crossings.
