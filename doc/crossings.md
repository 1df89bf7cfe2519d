# Crossings

The sign-off corners hold process, rails and temperature together (ss_cold is slow, cold and low on both rails). The crossings pull them apart within the ranges of the specification, so that each block's shortest bench also runs with a slow core and a fast logic rail, a hot slow corner, a cold fast corner at the low rail, the skewed sf and fs corners, and passives at the opposite extreme to the transistors. These runs sit outside CI. A crossing that fails is either mended and kept as a row, or listed here.

## Crossings and bulk bias

bench/crossings.toml holds the crossings as corners of kind models for ihp-sg13g2, with the block cells as schematics and no limits. Passives are res, cap and hbt of the kit together. VDDL is the corner parameter `vddl`.

Every deck that holds the PMOS bulk VB at a fixed point takes it from the corner parameter `vb_share`, in place of the rule written for the three sign-off corners. The value is the balance point that bench/replica_balance.sp finds at that crossing. Where it finds none (sf and fs), the loop runs to a rail, and the decks take that rail. At sf the PMOS is too strong with its bulk at VDD, so VB goes to VDD. At fs it is too weak with its bulk at 0, so VB goes to 0. The decks with the new bulk line are copies of bench/comparator_timing.sp, bench/comparator_noise.sp, bench/level_up_ramp.sp and bench/dac_step.sp under build/crossings_work/decks/, written by `make crossings-decks`, each differing from its original in that one line only. bench/replica_step.sp finds its own balance point, and bench/hold_droop.sp has no VB.

| Crossing | Process | Temp (C) | VDD (V) | VDDL (V) | Passives | VB (of VDD) |
|---|---|---|---|---|---|---|
| ss_0c_030_132 | ss | 0 | 0.30 | 1.32 | wcs | 0.7209 |
| ff_70c_045_108 | ff | 70 | 0.45 | 1.08 | bcs | 0.7048 |
| ss_70c_030_108 | ss | 70 | 0.30 | 1.08 | wcs | 0.8280 |
| ff_0c_045_132 | ff | 0 | 0.45 | 1.32 | bcs | 0.5227 |
| ff_0c_030_132 | ff | 0 | 0.30 | 1.32 | bcs | 0.2945 |
| sf_0c_030_120 | sf | 0 | 0.30 | 1.2 | typical | 1 (rail) |
| sf_70c_030_120 | sf | 70 | 0.30 | 1.2 | typical | 1 (rail) |
| fs_0c_030_120 | fs | 0 | 0.30 | 1.2 | typical | 0 (rail) |
| fs_70c_030_120 | fs | 70 | 0.30 | 1.2 | typical | 0 (rail) |
| tt_27c_035_120_wcs | tt | 27 | 0.35 | 1.2 | wcs | 0.5514 |
| tt_27c_035_120_bcs | tt | 27 | 0.35 | 1.2 | bcs | 0.5514 |
| ss_0c_030_108_bcs | ss | 0 | 0.30 | 1.08 | bcs | 0.7209 |
| ff_70c_045_132_wcs | ff | 70 | 0.45 | 1.32 | wcs | 0.7048 |

Each bench was run once at each crossing on the kit's model, one ngspice thread a run and two runs at a time:

```
signoff sim bench/crossings.toml BENCH --corner CROSSING -j 1 -D "options=OPTIONS" --out build/crossings_work/runs/BENCH.CROSSING
```

OPTIONS are the ngspice options of the configuration that each bench comes from, because one configuration has one `[spice]` table.

| Bench | Options | From |
|---|---|---|
| replica_balance, replica_step, comparator_timing, level_up_ramp, vb_junction | reltol=1e-4 method=gear | bench/bias.toml, bench/level_up.toml, bench/comparator.toml |
| dac_step, hold_droop | reltol=1e-4 method=gear gmin=1e-15 | bench/dac.toml |
| comparator_noise | method=gear chgtol=1e-16 gmin=1e-15 | signoff/adc.toml |

CPU times are user plus system seconds of the whole `signoff sim` command. The 91 runs took 1847 s together: comparator_timing 486 s, comparator_noise 553 s, level_up_ramp 110 s, replica_balance 17 s, replica_step 293 s, dac_step 303 s and hold_droop 86 s.

## Comparator

comparator_timing gives every decision one 6.25 us clock-high phase, through the real clock path (kit clock gate and inverter) and both shifters, with VB floating on its decoupling from `vb_share` × VDD. The decision times include the shifter. decision_pct is the slowest decision of 0.03 LSB or more as a share of the phase (limit 100), and the 0.01 LSB column is the same for the smallest input, which the logic reads as 0 if it is undecided. The tail dip budget is 30 mV. comparator_noise has a limit of 170 uV at the sign-off corners.

| Crossing | MSB decision (us) | Slowest later decision (us) | decision_pct | 0.01 LSB (%) | Tail dip (mV) | VB drift (mV) | noise_uv | CPU timing / noise (s) |
|---|---|---|---|---|---|---|---|---|
| ss_0c_030_132 | none | none | none | none | none | none | 156.0 | 35.5 / 41.8 |
| ff_70c_045_108 | 0.0233 | 0.0162 | 0.36 | 0.37 | 22.00 | 37.2 | 166.6 | 36.0 / 42.3 |
| ss_70c_030_108 | 0.613 | 0.637 | 10.06 | 10.20 | 23.16 | 12.7 | 200.9 | 38.1 / 42.8 |
| ff_0c_045_132 | 0.0291 | 0.0177 | 0.46 | 0.47 | 28.34 | 19.1 | 134.5 | 35.6 / 41.9 |
| ff_0c_030_132 | 0.178 | 0.123 | 2.81 | 2.85 | 25.28 | 18.1 | 158.1 | 40.6 / 41.7 |
| sf_0c_030_120 | 1.425 | 0.843 | 22.74 | 22.80 | 25.99 | 12.7 | 148.0 | 37.0 / 42.1 |
| sf_70c_030_120 | 0.203 | 0.145 | 3.20 | 3.25 | 22.88 | 22.6 | 187.3 | 38.0 / 40.9 |
| fs_0c_030_120 | 0.543 | 0.587 | 9.38 | 9.32 | 25.10 | 16.2 | 165.5 | 39.9 / 42.2 |
| fs_70c_030_120 | 0.141 | 0.172 | 2.67 | 2.76 | 22.98 | 157.6 | 208.4 | 36.0 / 43.3 |
| tt_27c_035_120_wcs | 0.173 | 0.128 | 2.73 | 2.77 | 26.28 | 13.7 | 153.6 | 37.5 / 43.0 |
| tt_27c_035_120_bcs | 0.164 | 0.120 | 2.60 | 2.62 | 26.83 | 16.8 | 161.3 | 38.2 / 43.7 |
| ss_0c_030_108_bcs | 5.403 | 5.831 | 91.96 | 93.30 | 25.33 | 12.7 | 164.1 | 36.2 / 43.4 |
| ff_70c_045_132_wcs | 0.0239 | 0.0165 | 0.37 | 0.38 | 23.69 | 34.5 | 162.2 | 37.0 / 43.7 |

At ss_0c_030_132 no decision reaches the logic. Neither shifter output rises in any of the 32 phases (the highest is 0.05 V of 1.32 V), because the shifter stops switching at this crossing (see the level shifter below). The noise figure there is that of the first stage alone.

At ff_0c_045_132 the kit's model stops with 'timestep too small' at 362.5 us, 9 ns after a falling clock edge of the kit's clock gate, with ngspice naming node vb. The figures in the table are from the 29 decisions before the stop. The same deck on the rebuilt partition model (stand-in, 36.7 s) runs all 32 decisions and gives the same figures, so the stop is the gate-channel partition of the kit's logic cells (tool-notes.md).

comparator_noise misses its limit at the three hot crossings at 0.30 V: 200.9 uV at ss_70c_030_108 (18% over), 187.3 uV at sf_70c_030_120 (10% over) and 208.4 uV at fs_70c_030_120 (23% over) (notes/comparator-noise-hot-low-rail.md).

ss_0c_030_108_bcs, which is ss_cold with its passives at bcs, decides within 5.83 us, 93% of the phase.

## Level shifter

level_up_ramp ramps VDD from 0 over 100 us with VDDL up, with one shifter input held low and one following VDD, each pair started once from either output state, then toggles the inputs at 80 kHz. The rail distance is the worst distance of an output from its nearest rail outside clean edges during the ramp (limit 10%), and the excursion is the longest time outside the 10% bands (a clean edge takes less than 0.5 us). Delays are from the input at VDD/2 to the output at VDDL/2. Power is that of one shifter from both rails while toggling.

| Crossing | Rail distance, started low / high (%) | Longest excursion, low / high (us) | Rise delay (ns) | Fall delay (ns) | Power (nW) | CPU (s) |
|---|---|---|---|---|---|---|
| ss_0c_030_132 | no output rises | none | none | none | none | 7.6 |
| ff_70c_045_108 | 6.80 / 6.80 | 0.051 / 0.051 | 5.10 | 7.25 | 14.71 | 8.0 |
| ss_70c_030_108 | 5.35 / 8.95 | 0.060 / 0.415 | 21.26 | 63.94 | 3.27 | 8.8 |
| ff_0c_045_132 | 6.78 / 6.78 | 0.030 / 0.030 | 7.06 | 7.68 | 5.67 | 8.3 |
| ff_0c_030_132 | 7.26 / 7.26 | 0.053 / 0.053 | 16.35 | 17.55 | 6.40 | 8.4 |
| sf_0c_030_120 | 6.14 / 6.21 | 0.029 / 0.029 | 44.64 | 66.83 | 5.21 | 8.5 |
| sf_70c_030_120 | 6.91 / 6.91 | 0.074 / 0.074 | 19.91 | 28.14 | 5.59 | 8.3 |
| fs_0c_030_120 | 5.98 / 5.98 | 0.048 / 0.048 | 16.91 | 34.92 | 4.03 | 8.6 |
| fs_70c_030_120 | 7.29 / 7.29 | 0.054 / 0.054 | 12.61 | 17.93 | 8.89 | 8.4 |
| tt_27c_035_120_wcs | 6.25 / 6.25 | 0.049 / 0.049 | 12.55 | 21.82 | 4.01 | 8.6 |
| tt_27c_035_120_bcs | 6.30 / 6.30 | 0.046 / 0.046 | 12.57 | 21.70 | 4.01 | 8.6 |
| ss_0c_030_108_bcs | 4.85 / 8.63 | 0.059 / 0.444 | 51.81 | 342.97 | 4.96 | 9.3 |
| ff_70c_045_132_wcs | 7.38 / 7.38 | 0.079 / 0.079 | 6.04 | 6.00 | 20.31 | 8.2 |

At ss_0c_030_132 the shifter stops working. Every output falls to 0 and stays there after the ramp, and the first rising input (125 us) is not followed. The keeper's current limiter xlimit has its gate on VDD, so its drive grows with VDDL. With A at VDDL/2 the keeper passes 199 nA at 1.32 V against 72 nA at 1.08 V, and xpull with its gate at 0.30 V passes 221 nA, so the input can no longer pull A through the output stage's threshold (notes/level-shifter-keeper-at-high-vddl.md).

## Replica and bias balance

replica_balance sweeps VB of one core_inv with its input at VDD/2 and prints the bulk voltage at which the output sits at VDD/2. The design window is 0.4 to 0.85 VDD. replica_step finds the balance point of the eight-unit replica again, steps VB by VDD/400 and VDD/25 each way, and prints the worst time constant, the smallest share of a step reached 6.25 us after it, and the gain dVREP/dVB.

| Crossing | VB0 (V) | VB0 (of VDD) | Time constant (us) | Share at 6.25 us | dVREP/dVB | CPU balance / step (s) |
|---|---|---|---|---|---|---|
| ss_0c_030_132 | 0.2163 | 0.7209 | 34.73 | 0.140 | -4.40 to -4.13 | 1.2 / 62.6 |
| ff_70c_045_108 | 0.3172 | 0.7048 | 0.026 | 0.986 | -4.49 to -4.23 | 1.2 / 7.8 |
| ss_70c_030_108 | 0.2484 | 0.8280 | 1.594 | 0.937 | -3.38 to -3.18 | 1.2 / 61.4 |
| ff_0c_045_132 | 0.2352 | 0.5227 | 0.075 | 0.978 | -5.10 to -4.91 | 1.3 / 7.8 |
| ff_0c_030_132 | 0.0884 | 0.2945 | 0.559 | 0.970 | -4.62 to -4.29 | 1.3 / 62.2 |
| sf_0c_030_120 | none | none | none | none | none | 1.3 / 1.4 |
| sf_70c_030_120 | none | none | none | none | none | 1.3 / 1.4 |
| fs_0c_030_120 | none | none | none | none | none | 1.3 / 1.4 |
| fs_70c_030_120 | none | none | none | none | none | 1.3 / 1.4 |
| tt_27c_035_120_wcs | 0.1930 | 0.5514 | 0.630 | 0.968 | -4.36 to -4.17 | 1.4 / 7.7 |
| tt_27c_035_120_bcs | 0.1930 | 0.5514 | 0.620 | 0.972 | -4.36 to -4.17 | 1.3 / 7.7 |
| ss_0c_030_108_bcs | 0.2163 | 0.7209 | 33.16 | 0.146 | -4.41 to -4.14 | 1.3 / 62.4 |
| ff_70c_045_132_wcs | 0.3172 | 0.7048 | 0.026 | 0.984 | -4.49 to -4.23 | 1.2 / 7.9 |

At sf and fs the sweep of VB from 0 to VDD finds no balance point, and both benches stop there (replica_step prints 'no balance point in the bulk sweep'). This is the listed miss of first-cut-review.md item 11, where the P/N current ratio at 0.30 V and 0 C is 2.2 to 20 at sf and 0.049 to 0.47 at fs over the bulk range. At ff_0c_030_132 the balance point is 0.2945 VDD, below the window by 0.105 VDD (32 mV) (notes/balance-point-ff-cold-low-rail.md). At ss_70c_030_108 it is 0.828 VDD, inside the window by 0.022 VDD. The slow replica at ss and 0 C (34.7 us, 14% of a step at the next compare) is the one already carried into the loop's bench, and the passives do not move it.

## DAC path

dac_step drives both arrays from 18 DAC drivers, with the sampling switches and the comparator as the top-plate load. The step errors are read 5 us after each edge (limit 0.25 LSB), the restore time is the time for every bottom plate to come within 0.1 LSB of VDD in the track phase (target 25 us, limit 50 us), and the parasitic p is read from a bit 6 step with the comparator in reset (limit 4%). hold_droop holds a sampled top plate for 125 us with the input moved to the other rail (budget 0.25 LSB).

| Crossing | Track error (LSB) | Restore (us) | MSB step error (LSB) | MSB-1 step error (LSB) | Parasitic p (%) | Droop low / high (LSB) | CPU step / droop (s) |
|---|---|---|---|---|---|---|---|
| ss_0c_030_132 | 0.0058 | 10.65 | 0.0045 | 0.0011 | 4.824 | 0.0010 / -0.0011 | 21.7 / 6.6 |
| ff_70c_045_108 | 0.0069 | 0.341 | 0.0047 | 0.0120 | 5.997 | 0.1788 / -0.0923 | 23.6 / 6.5 |
| ss_70c_030_108 | 0.0092 | 3.506 | 0.0016 | 0.0011 | 4.817 | 0.0017 / -0.0018 | 23.8 / 6.6 |
| ff_0c_045_132 | 0.0032 | 0.396 | 0.0004 | 0.0004 | 5.938 | 0.0033 / -0.0039 | 23.4 / 6.7 |
| ff_0c_030_132 | 0.0061 | 0.937 | 0.0005 | 0.0003 | 5.973 | 0.0042 / -0.0030 | 25.8 / 6.6 |
| sf_0c_030_120 | 0.0052 | 1.712 | 0.0029 | 0.0007 | 5.333 | 0.0013 / -0.0013 | 20.7 / 6.7 |
| sf_70c_030_120 | 0.0027 | 1.257 | 0.0006 | 0.0010 | 5.336 | 0.0032 / -0.0027 | 20.4 / 6.6 |
| fs_0c_030_120 | 0.0064 | bp0 short | 0.0026 | 0.0001 | 5.349 | 0.0020 / -0.0020 | 24.2 / 6.6 |
| fs_70c_030_120 | 0.0061 | bp1, bp0 short | 0.0029 | 0.0094 | 5.402 | 0.0517 / -0.0303 | 25.2 / 6.6 |
| tt_27c_035_120_wcs | 0.0014 | 1.326 | 0.0011 | 0.0009 | 4.873 | 0.0019 / -0.0017 | 25.5 / 6.8 |
| tt_27c_035_120_bcs | 0.0015 | 1.118 | 0.0007 | 0.0001 | 5.881 | 0.0023 / -0.0020 | 23.9 / 6.9 |
| ss_0c_030_108_bcs | 0.0011 | 9.851 | 0.0057 | 0.0006 | 5.824 | 0.0013 / -0.0010 | 21.5 / 6.8 |
| ff_70c_045_132_wcs | 0.0089 | 0.434 | 0.0035 | 0.0112 | 4.973 | 0.1484 / -0.0803 | 23.0 / 6.3 |

At fs the post script of dac_step fails, because the smallest bottom plates never come within 0.1 LSB of VDD. At the end of the track phase bp0 is 0.102 LSB below VDD at 0 C, and bp1 and bp0 are 0.190 and 0.445 LSB below at 70 C. Every other plate is back within 2.8 us. The other figures at fs in the table come from the same post script with that one check reporting instead of failing (build/crossings_work/dac_step_post_relaxed.py). Weighted by their capacitors, the short plates move a top plate by less than 0.01 LSB (notes/dac-lsb-driver-at-fs.md).

The parasitic p is 4.8 to 6.0% at every crossing, above the 4% limit, as at the sign-off corners (first-cut-review.md item 7). At ff_70c_045_108 it reaches 5.997%, at the 6% at which the DC end inputs clip without mismatch. Every step error and droop is met.

## Junctions on VB and power with the loop at a rail

bench/crossings.toml also runs bench/vb_junction.sp, an operating point of every PMOS on VB in its resting state (the comparator in reset, three shifters with their inputs low, the eight-unit replica at VMID) with VB held at `vb_share` × VDD, and with a separate source per group. The case of VB at 0 at 0.45 V and 70 C is fs_70c_030_120 with `--at vdd=0.45`.

| Case | VB (V) | Current into VB, comparator / shifters / replica (nA) | Total into VB (nA) | Core current, comparator / shifters / replica (nA) | Core power (nW) |
|---|---|---|---|---|---|
| fs, 0.30 V, 70 C | 0 | 2.43 / 0.67 / 0.90 | 4.00 | 35.7 / 3.6 / 293.0 | 99.7 |
| fs, 0.45 V, 70 C | 0 | 39.32 / 11.16 / 23.12 | 73.59 | 119.4 / 14.7 / 2887 | 1360 |
| tt, 0.35 V, 27 C | 0.193 | 0.0025 / 0.0010 / 0.0013 | 0.0047 | 2.93 / 0.08 / 91.6 | 33.1 |
| ff, 0.45 V, 70 C, wcs | 0.317 | 0.041 / 0.039 / 0.043 | 0.123 | 91.8 / 7.8 / 4265 | 1964 |

The p+ area on VB is 146 um² (comparator 89 um², 14 core_inv units of 4.1 um² each, from the kit's area rule for each device). At 3.7e-17 A/um² and a forward bias of 0.45 V at 70 C, the vertical PNPs that the MOS model leaves out would add about 22 nA (9.9 nW from VDD). At 0.30 V they add 0.14 nA. With the kit's junction current, VB at 0 costs 33 nW at 0.45 V and 70 C, and 43 nW with the PNP estimate, against the 5 nW of core-rail leakage in the power table. At the fs crossings (0.30 V) it costs 1.2 nW.

The replica's own current dominates the core rail in every case. Its eight units sit at mid rail and draw 91.6 nA at tt (32 nW, against 1 nW in the power table) and 4.3 uA at 0.45 V and 70 C (notes/replica-standing-current.md).

## The converter at sf and fs

With the loop at its rail, the blocks still do their work at all four skewed crossings.

- The comparator decides every input, 0.01 LSB included, within 1.43 us at sf and 0.59 us at fs (decision_pct 22.7 at sf_0c_030_120 and 9.4 at fs_0c_030_120), with a tail dip of 26 mV or less. This includes its core-rail clock inverters, the shifters' input inverters and the shifters, all with the PMOS at its weakest at fs with VB at 0.
- At fs and 70 C the junctions charge VB from 0 by 158 mV over the 400 us run with the pump open. In the converter the loop's down steps hold VB below that, and the comparator decides within 0.17 us over the whole range.
- The shifters hold their rails within 7.3% through the ramp and switch within 67 ns.
- The replica row misses (no balance point), as listed.
- comparator_noise misses at sf and fs at 70 C (187.3 and 208.4 uV).
- At fs the two smallest DAC plates stay up to 0.445 LSB short of VDD, which moves the top plate by less than 0.01 LSB.

These benches do not show the bias loop itself running to its rail. That needs bias_startup at sf and fs, which carries the kit's logic cells and so runs only on the rebuilt partition model.

## Misses

| Crossing | Block | Miss |
|---|---|---|
| ss_0c_030_132 | level shifter | outputs stay at 0 after the ramp and follow no input edge, so comparator_timing has no decision |
| ff_0c_045_132 | comparator_timing | the kit's model stops at 362.5 us (gate-channel partition at a kit clock-gate edge). 29 of 32 decisions read. The rebuilt partition model (stand-in) runs to the end with the same figures |
| ss_70c_030_108 | comparator_noise | 200.9 uV against 170 uV |
| sf_70c_030_120 | comparator_noise | 187.3 uV against 170 uV |
| fs_70c_030_120 | comparator_noise | 208.4 uV against 170 uV |
| sf and fs, 0 and 70 C | replica | no balance point between VB = 0 and VDD |
| ff_0c_030_132 | replica | balance point 0.2945 VDD, below the 0.4 VDD window |
| fs, 0 and 70 C | DAC restore | bp0 (and bp1 at 70 C) 0.102 to 0.445 LSB below VDD at the end of tracking |
| every crossing | DAC parasitic | 4.8 to 6.0% against 4% |
| fs, VB = 0, 0.45 V, 70 C | junctions on VB | 33 nW (43 nW with the PNP estimate) against 5 nW of core-rail leakage |
