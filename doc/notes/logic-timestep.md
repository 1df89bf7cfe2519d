# ngspice stops at logic edges with the kit's cells

Every transient that carries the synthesized logic on the kit's transistor-level cells stops sooner or later with "timestep too small". The whole converter stops at the first conversion edge (67.5 us, SAMPLE falling and the first comparator clock rising) in every dc_sweep frame run at tt. bias_startup stops between 45 and 110 us into the supply ramp. The node that ngspice names is the first node of the deck (vinp, clk or vdd), so the message does not locate the fault.

The failure was reduced to kit cells alone, with no block of the converter in the deck:

| Deck | Options | Result |
|---|---|---|
| 60 sg13g2_inv_1 in a chain, 50 ns input ramp through 1 kOhm | method=gear reltol=1e-4 | stops at 6.276 us, the first ramp; itl4=200 stops at the same instant |
| same | defaults; method=gear; reltol=1e-4 with trap | runs 200 us |
| 4 sg13g2_dfrbpq_1 in a ring, 50 ns clock edges through 1 kOhm | reltol=1e-4, with gear, klu, gmin, maxord or tolerances | stops between 25 and 44 us |
| same | defaults; method=gear | runs 100 us |
| bias_ctrl netlist alone (67 cells), 5 ns clock edges | about twenty option sets: gear, trap, maxord 1 and 2, reltol 1e-3 to 1e-5, abstol, vntol, chgtol, trtol, gmin up to 1e-10, rshunt down to 1e9, klu, pivrel | stops between 6 and 370 us, except trap with chgtol=1e-12 and xmu=0.4, which ran 400 us |
| same, 100 ps clock edges | method=gear reltol=1e-4 | runs 400 us in 133 s |

More Newton iterations do not move the failure, so it is not a slow convergence but a point that the model's equations do not converge at. Adding 0.5 fF to every internal net of every cell moved the failures later but did not remove them. Replacing the 32-device sampling stack by one device, or the cap_cmim arrays by ideal capacitors, did not remove the stop in the whole converter either. The kit's MOS model is PSP 103.6 compiled to OSDI, with gate current, GIDL and impact ionisation on.

The logic's own structure matters as much as the options. sar_logic alone on the kit cells (comparator outputs from sources, 100 ps clock edges, tt) stops at 67.5 us, the first comparator clock, with every option set tried, while the same sequencer with a flip-flop frame counter ran 100 us and the first flip-flop version of 130 cells ran 392 us. In the whole converter the flip-flop version reached 192.5 us of its 232 us frame in one run. bias_startup with 100 ps clock edges through 100 ohm ran to 719 us at tt, against 37 us with 5 ns edges through 1 kOhm, and its loop was settling when it stopped (VB 0.187 V against a balance point of 0.193 V, VREP 0.214 V at 700 us).

Because the stop depends on the step sequence, dc_sweep simulates each input as its own frame and repeats a stopped frame with up to four more option sets (bench/dc_sweep.py). At tt all of them stop at the first conversion edge, so the dc rows are not measured. The cost is also high: the logic is about 1,500 MOS against 200 in the analog blocks, and a frame at tt runs at about 30 us of circuit time per CPU minute before it stops.

The fix is open. The options that remain are a logic that switches fewer devices per edge, a clock edge shape that the model survives, and a kit model release with the convergence fixes of later PSP versions.
