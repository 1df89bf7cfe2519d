# Logic power

sar_logic and bias_ctrl draw their power from VDDL. The power table of "Architecture of the 10-bit 5 kS/s sub-threshold SAR ADC" (section Budgets) gives the two blocks 100 nW together at tt (1.2 V, 27 C, 80 kHz clock), switching and leakage, measured on transistors.

## Design

Both blocks are synchronous on flip-flops with a reset, and every gated clock comes from sg13g2_lgcp_1. Most of their power is spent at every clock edge, whatever the data.

| Block | Group | Flip-flops | Clock | Clock edges a frame |
|---|---|---|---|---|
| sar_logic | frame counter (Gray code) | 4 | CLK rising | 16 |
| sar_logic | DAC bits 8 to 6 | 6 | first gate, CLK falling | 4 |
| sar_logic | DAC bits 5 to 3 | 6 | middle gate, CLK falling | 4 |
| sar_logic | DAC bits 2 to 0, last decision | 7 | last gate, CLK falling | 5 |
| sar_logic | output word | 10 | output gate, CLK rising | 1 |
| bias_ctrl | decision, gear, reversal, quiet frame, divider phase | 5 | CLK falling | 16 |

sar_logic has five clock gates (compare, output and the three decision groups), each of which sees every clock. bias_ctrl has none. Its phase generator (two NOR gates and two sg13g2_dlygate4sd1_1) and its pump outputs move at every clock.

bias_ctrl takes its frame from sar_logic instead of counting its own:

| Port | Block | Direction | Function |
|---|---|---|---|
| FRAME_START | sar_logic | output | high through clock 0 of each frame, one NOR gate on the Gray count (0000), so it cannot glitch |
| FRAME_START | bias_ctrl | input | taken at the falling edge that ends clock 0, it opens DIV_EN and MID_TRACK in the precharge phase of clock 1 and is the frame end of the gear rule |

This is the phase that bias_ctrl's own Gray counter gave in the converter, where reset is released while CLK is low. The logic power bench fails a frame whose DIV_EN or MID_TRACK does not rise once, in the high phase of clock 1, and the first version with its counter passed that check on the same deck. The register that holds the divider phase stores its complement, so reset opens a divider phase at the first precharge, as the counter did. bias_startup, which runs bias_ctrl without sar_logic, drives FRAME_START from a pulse source with the same timing. CMP_P and LOW each pass one sg13g2_buf_1 before any other gate, because the shifter's output stage is sized for one gate input.

## Measurement

The logic power bench (bench/logic_power.sp, `make logic-power`) runs both netlists alone over one frame of 16 clocks at tt, with CLK at 80 kHz with 100 ps edges through 100 Ohm, 2 fF on every output, decisions of code 717 with 5 ns edges through 1 kOhm as the shifter gives them at tt, and a bias decision that reverses as in a limit cycle. Each block has its own VDDL source. The kit's MOS model stops ngspice at logic edges, so the bench runs on the rebuilt partition model, a stand-in for the kit's model. It runs with `method=gear chgtol=1e-16 gmin=1e-15 reltol=1e-4` and a 20 ns maximum step. Leakage is the mean over the last microsecond of the low phase of clock 2.

## Where the power goes

On the present netlists clock 2, in the track phase, where only the counter and the gates move, takes 256 fC from sar_logic (148 fC at the rising edge, 108 fC at the falling edge), which is 25 nW at every clock. A conversion clock adds about 250 fC for the compare clock and the decision group, and clock 14 (output word, DONE, and the clear of all 18 DAC bits) takes 1.34 pC. bias_ctrl takes 220 to 255 fC at every clock, 21 to 24 nW, and about 60 fC more at each edge of LOW. A run of the same deck with each group of cells on its own supply (1182 s of CPU) gives the split below. It adds up to the bench's figures to 0.01 nW.

| Cells | sar_logic, total (leakage) | bias_ctrl, total (leakage) |
|---|---|---|
| flip-flops | 40.0 nW (14.8 nW) | 13.4 nW (2.3 nW) |
| clock gates | 13.0 nW (1.8 nW) | none |
| clock buffer and inverter | 7.0 nW (0.3 nW) | 4.8 nW (0.3 nW) |
| input buffer | 2.2 nW (0.1 nW) | 1.2 nW (0.1 nW) |
| other gates | 16.9 nW (7.5 nW) | 12.6 nW (2.2 nW) |

Each clock gate takes about 2.2 nW of switching, and each flip-flop clock edge in a frame about 0.17 nW.

The first synchronous version spent 12 nW more in bias_ctrl, most of it in a four-bit Gray frame counter clocked on every falling edge besides the other flip-flops. Its sar_logic differed little.

The input buffers were added because the shifter's output stage is sized for one gate input, and in the first version CMP_P went to eight cells and LOW to two. On the bench, where a 1 kOhm source drives the inputs, they move the charge of the decision nets from the source to VDDL. A rising CMP_P takes 83 fC from sar_logic with the buffer and 52 fC without it, and a rising LOW 63 fC against 56 fC. They are kept, because a slower edge costs more in every cell that it reaches. With 20 ns edges through 1 kOhm the first version took 150 fC at a rising CMP_P (a run of the deck's first form with the default reltol, 84.1 nW and 46.6 nW, 793 s of CPU).

## Results

Both rows come from the logic power bench at tt on the rebuilt partition model, which stands in for the kit's model, on the same deck.

| Netlists | sar_logic, total (leakage) | bias_ctrl, total (leakage) | Both | CPU |
|---|---|---|---|---|
| first synchronous version | 80.2 nW (25.8 nW) | 43.9 nW (7.6 nW) | 124.0 nW | 1192 s |
| frame start from sar_logic, DIV_EN from an and gate | 79.0 nW (24.5 nW) | 32.0 nW (5.0 nW) | 111.1 nW | 1095 s |
| present, DIV_EN from the divider register | 78.1 nW (24.5 nW) | 31.6 nW (4.9 nW) | 109.7 nW | 1325 s |

The two blocks miss the 100 nW of the power table by 10 nW. What remains is spent at every clock by cells that the sequence needs: the four counter flip-flops, five clock gates, bias_ctrl's five flip-flops, its phase generator and the two clock trees, about 48 nW of switching together, and 29.4 nW of leakage. At those costs, finer or coarser decision groups add more than they save. The levers left are outside these netlists, such as the slower clock or shorter frame of the stretch plan.
