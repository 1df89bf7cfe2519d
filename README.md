# handsensor-sar

handsensor-sar is a 10-bit, 5 kS/s fully differential SAR ADC for IHP SG13G2. Its analog core runs in weak inversion straight from an energy harvester's rail of 0.30 to 0.45 V, beside the chip's always-on logic rail of 1.08 to 1.32 V. A dynamic PMOS n-well bias generator keeps the core's NMOS and PMOS strengths equal over process, supply and temperature. It compares a replica inverter's output with VDD/2 on every clock and steps the shared PMOS bulk node VB by charge sharing. The sampling switches, capacitor DAC, DAC drivers, comparator, level shifters and bias generator are hand-written SPICE on sg13_lv devices, cap_cmim and rppd. The SAR sequencer and the bias loop's control are SystemVerilog, synthesized to sg13g2_stdcell and simulated in ngspice on the kit's cell netlists.

The logic is synchronous flip-flop logic with kit clock gates, and the comparator decides the MSB on an nmos path and every later bit on a pmos path. The kit's MOS model stops ngspice on every bench that carries the kit's logic cells, so the rows of those benches are judged on a stand-in: the same bench code on a partition model rebuilt from the kit's own PSP 103.6 source (`make partition-model`), which changes no static current. While such a 'tool:' row stands in signoff/pending, no release is cut.

## Block diagram

```
 VINP ─[S]─ TOPP ─ CDAC(p) ◄─ 9 DAC drivers (VDD) ◄─┐
              │                                     ├─ DAC_P, DAC_N ─┐
              ├──► comparator (VDD, bulk VB) ─► 2 shifters ─► sar_logic (VDDL) ─► DOUT[9:0], DONE
              │                                     ├─ SAMPLE, CK_CMP
 VINN ─[S]─ TOPN ─ CDAC(n) ◄─ 9 DAC drivers (VDD) ◄─┘
 CLK, RST_N ─► sar_logic, bias_ctrl (VDDL),  sar_logic ─ FRAME_START ─► bias_ctrl

 bias_gen: rppd divider ─► VMID (held) ─┬─► sampled pair ─► bias comparator ─► shifter ─► bias_ctrl
           replica inverter ─► VREP ────┘
           pump capacitors ◄─ bias_ctrl,  pump ─► VB (comparator, clock inverters, shifter inputs, replica)
```

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | input | differential input, each from VSS to VDD around VDD/2 |
| CLK | input | 80 kHz clock on VDDL, 16 clocks a conversion |
| RST_N | input | asynchronous reset, active low, VDDL |
| DOUT[9:0] | output | result, MSB first, held for one frame |
| DONE | output | high for one clock when DOUT is updated |
| VDD | supply | core rail, 0.30 to 0.45 V |
| VDDL | supply | logic rail, 1.08 to 1.32 V |
| VSS | supply | ground |

## Results

Figures come from the sign-off runs of `make check`, from the stand-in on the rebuilt partition model, or from the block runs in doc/block_runs.md and doc/crossings.md. The converter's benches simulate the drawn core as `signoff extract` writes it (C only) with the schematics of the blocks that are not drawn; the drawn blocks carry no wire estimates. Corners are tt (0.35 V, 1.2 V, 27 C), ss_cold (0.30 V, 1.08 V, 0 C, passives wcs) and ff_hot (0.45 V, 1.32 V, 70 C, passives bcs).

| Row | Limit | Figure | Bench, corner, netlist |
|---|---|---|---|
| dc_typical, dc_corners, dc_monotonic, dc_decided, power_typical | 2 LSB, 3 LSB, 0 steps, 100%, 150 nW | 1.974 LSB from a least-squares line after offset and gain removal, 0 non-monotonic steps, 2.21% of the phase, met and binding at tt; 196.6 nW, not met. The gain is 1.069, so the end inputs (codes 32 and 992) read 0 and 1023 and set most of the error, leaving 0.026 LSB to the limit. One ff_hot frame (centre of code 512) read 513 and met the quiet-current rule | dc_sweep, tt, extracted core, stand-in (bench/standin.py --corner tt --bench dc_sweep in .ci/run on a clean clone of 7f904ad); make dc-ff-hot-quiet (ff_hot, extracted core, stand-in) for the ff_hot frame; the sweep at ss_cold and ff_hot not run; the kit's model stops or outruns every frame |
| replica_centre, bias_settle | 8% of VDD, 2 ms | met and binding at tt, ss_cold and ff_hot on mismatch samples 1 to 6: the band held in every run, settling in 0.153 to 0.239 ms at tt, 0.675 to 0.713 ms at ss_cold and 0.263 to 0.350 ms at ff_hot; replica_error_pct reads 7.86 to 8.00% (the widest distance after the last band exit, so a held run reads just under 8), and over the window's second half the replica sat at most 3.09 to 4.09% from VDD/2 at tt, 3.14 to 5.21% at ss_cold and 4.27 to 6.93% at ff_hot | bias_startup, extracted core, design 5af57fa, stand-in (bench/standin.py --corner C --bench bias_startup --sample N; make check runs tt sample 1); the kit's model stops or outruns every run |
| comparator_noise | 170 uV | 160.75 uV (tt), 162.38 uV (ss_cold), 169.01 uV (ff_hot), met | comparator_noise, .noise estimate, schematic, kit's model |
| core_decision (core) | 6.25 us | 6.046 us at ss_cold (0.5 LSB at VDD/4, the pmos path), 4.997 us for the MSB; 0.165 us at tt and 0.019 us at ff_hot, met | core_decision, extracted core with the mirrored bias block, VB on 3.8 pF, kit's model (signoff run signoff/core.toml at 5af57fa: SIGNOFF PASS) |
| bias_decision (core) | 6.25 us | 5.418 us at ss_cold (2 mV at VDD/2 through the sampled pair, LOW falling; 4.719 us rising), 0.200 us at tt and 0.022 us at ff_hot, met; the swapped-input fault misses it at every corner | bias_decision, same run |
| model_sndr, model_agreement | 54 dB, 1 LSB | not built | |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_routed | 0, 0, 0 ns, 0 ns, 0 | not built | |

The drawn core has zero DRC errors in the kit's deck and matches its schematic in LVS (139 devices, 20 ports, 402.3 x 308.7 um with the 8 pF VMID hold and VB's 3.6 pF; signoff run signoff/core.toml at 5af57fa). On its extraction the sampled pair's nodes SREP and SMID carry 25.04 and 25.08 fF of wiring, at most 0.234 fF of it to any switching net, and every coupling of the bias comparator's mirrored pairs above 0.1 fF is within 3.1% of its twin, against the layout target's limit of 10% (make layout, layout/coupling.py). The comparator alone decides every bit within 4.45 us (71% of its phase) at ss_cold on the schematic (comparator_timing). The top-plate parasitic is 5.435% at tt (dac_step, schematic), above its 4% target. The two logic blocks, sar_logic and bias_ctrl, draw 109.7 nW from the logic rail at tt against a budget of 100 nW (logic_power, gate netlists, stand-in). Every unmet row is listed with its reason in signoff/pending, which CI prints.

## Running it

On a fresh machine with the tools of the project's machine image (ngspice, Yosys, Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT and `signoff`), from the project's root:

```
make adc      # synthesizes the logic and runs the whole converter at tt on the stand-in, printing its codes and figures
make check    # synthesizes the logic, draws the core, runs the tests, prints signoff/pending, runs the sign-off
              # of signoff/adc.toml and signoff/core.toml, with the stand-in's dc_sweep at tt and its
              # bias_startup at tt on mismatch sample 1 beside them
make standin  # the stand-in at every corner and mismatch sample of the locked rows, about 15 CPU-hours
make logic-power    # sar_logic and bias_ctrl on the logic rail over one frame at tt, on the stand-in
make standin-fault  # the stand-in's bias_startup at tt on a copy carrying tests/faults/bias_comparator_swapped.patch
```

`.ci/run` installs the Debian and Python packages that these commands use (make, patch, numpy, scipy, pytest, matplotlib) and then runs `make check`, which fails when the stand-in fails. On a clean clone of 4ae8bb4 with an empty HOME, `.ci/run` passed in 72.3 minutes of its 120 (doc/block_runs.md, CPU time of the benches). CI runs the stand-in's dc_sweep at tt and its bias_startup at tt on mismatch sample 1; `make standin` runs the other bias_startup samples and corners and dc_sweep at ss_cold and ff_hot. The stand-in needs openvaf-r to build the rebuilt partition model, and the layout script needs the klayout Python module ($PYTHON_EXE).

## Sign-off

`signoff` is a tool the project needs. `signoff run signoff/adc.toml` judges every row of the specification's locked limits (signoff/adc.limits.toml) on the project's own benches. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, with the reason for each size beside the device |
| layout/ | the klayout.db script that draws the core (comparator and bias generator) |
| rtl/ | sar_logic, bias_ctrl and their Icarus benches |
| flow/ | the netlister that writes the Yosys netlists as SPICE with the kit's port order |
| bench/ | ngspice decks, their Python scripts, the block-run configurations and the stand-in (standin.py) |
| measure/ | transfer fit, edges, decision times, supply power and the raw-file reader |
| signoff/ | the sign-off configurations (adc.toml of kind models, core.toml of kind analog), the locked limits and the pending list |
| doc/ | design review, block runs and design notes |
| tests/ | pytest, own cases, planted faults |
