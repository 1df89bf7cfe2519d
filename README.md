# handsensor-sar

handsensor-sar is a 10-bit, 5 kS/s fully differential SAR ADC for IHP SG13G2. Its analog core runs in weak inversion straight from an energy harvester's rail of 0.30 to 0.45 V, beside the chip's always-on logic rail of 1.08 to 1.32 V. A dynamic PMOS n-well bias generator keeps the core's NMOS and PMOS strengths equal over process, supply and temperature. It compares a replica inverter's output with VDD/2 on every clock and steps the shared PMOS bulk node VB by charge sharing. The sampling switches, capacitor DAC, DAC drivers, comparator, level shifters and bias generator are hand-written SPICE on sg13_lv devices, cap_cmim and rppd. The SAR sequencer and the bias loop's control are SystemVerilog, synthesized to sg13g2_stdcell and simulated in ngspice on the kit's cell netlists.

This release is a first cut on transistors. Every block exists and simulates on its own bench, but the whole converter does not yet complete a conversion in ngspice (see Results).

## Block diagram

```
 VINP ─[S]─ TOPP ─ CDAC(p) ◄─ 9 DAC drivers (VDD) ◄─┐
              │                                     ├─ DAC_P, DAC_N ─┐
              ├──► comparator (VDD, bulk VB) ─► 2 shifters ─► sar_logic (VDDL) ─► DOUT[9:0], DONE
              │                                     ├─ SAMPLE, CK_CMP
 VINN ─[S]─ TOPN ─ CDAC(n) ◄─ 9 DAC drivers (VDD) ◄─┘
 CLK, RST_N ─► sar_logic, bias_ctrl (VDDL)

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

Figures come from the sign-off run of `make check` on the schematic netlists (spice/*.spice with estimated wire loads and the synthesized logic in build/logic), or from the block runs listed in doc/block_runs.md. Corners are tt (0.35 V, 1.2 V, 27 C), ss_cold (0.30 V, 1.08 V, 0 C, passives wcs) and ff_hot (0.45 V, 1.32 V, 70 C, passives bcs).

| Row | Limit | Figure | Bench, corner, netlist |
|---|---|---|---|
| dc_typical | 2 LSB | not measured | dc_sweep, tt, schematic: ngspice stops at the first conversion edge |
| dc_corners | 3 LSB | not measured | dc_sweep, tt, ss_cold, ff_hot, schematic: as above |
| dc_monotonic | 0 steps | not measured | dc_sweep, all corners, schematic: as above |
| dc_decided | 100% | not measured | dc_sweep, all corners, schematic: as above |
| power_typical | 150 nW | not measured | dc_sweep, tt, schematic: as above |
| replica_centre | 8% of VDD | not measured | bias_startup, all corners with 6 mismatch samples, schematic: ngspice stops before the end of the run (at tt after 719 us, with the loop still settling) |
| bias_settle | 2 ms | not measured | bias_startup, as above |
| comparator_noise | 170 uV | 150.6 uV (tt), 156.7 uV (ss_cold), 124.1 uV (ff_hot), met | comparator_noise, .noise estimate, schematic |
| model_sndr, model_agreement | 54 dB, 1 LSB | not built | |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_routed | 0, 0, 0 ns, 0 ns, 0 | not built | |

Block figures on the schematic (doc/block_runs.md): the top plate settles within 0.052 LSB 5 us after the MSB step at ss_cold against 0.25 LSB (dac_step), the sampling switch droops 0.18 LSB over a conversion at ff_hot against 0.25 LSB (hold_droop), and the comparator decides within 0.24 us at tt (comparator_timing). The top-plate parasitic is 9.1 to 11.4% against 4% (dac_step), because of the comparator's input gates.

Every unmet row is listed with its reason in signoff/pending, which CI prints.

## Running it

On a fresh machine with the tools of the project's machine image (ngspice, Yosys, Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT and `signoff`), from the project's root:

```
make adc      # synthesizes the logic and runs the whole converter at tt, printing its codes and figures
make check    # synthesizes the logic, runs the tests, prints signoff/pending and runs the sign-off
```

`.ci/run` installs the Debian and Python packages that these commands use (make, patch, numpy, scipy, pytest, matplotlib) and then runs `make check`.

## Sign-off

`signoff` is a tool the project needs. `signoff run signoff/adc.toml` judges every row of the specification's locked limits (signoff/adc.limits.toml) on the project's own benches. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, with the reason for each size beside the device |
| rtl/ | sar_logic, bias_ctrl and their Icarus benches |
| flow/ | the netlister that writes the Yosys netlists as SPICE with the kit's port order |
| bench/ | ngspice decks, their Python scripts and the block-run configurations |
| measure/ | transfer fit, edges, decision times, supply power and the raw-file reader |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, block runs and design notes |
| tests/ | pytest, own cases, planted faults |
