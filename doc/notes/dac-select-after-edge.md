# A DAC select moves 100 ns after its clock edge

In .ci/run on a clean clone (the stand-in's dc_sweep at tt on the extracted core, with bias_ctrl taking its frame start from sar_logic and CMP_P buffered once), the run of codes 288 and 352 failed its stray-edge rule: DAC_N_5 rose at 486.3506 us, 100.6 ns after the falling clock edge at 486.25 us, where the rule allows 100 ns. The sweep then stopped its other seven runs, so it gave no figure.

DAC_N_5 is a flip-flop clocked at that edge through the middle clock gate, and its D input follows the decision. CMP_P was high at the edge and fell 95 ns later, as the comparator reset, and the flip-flop's output followed its D input then. An edge-triggered flip-flop cannot do that 95 ns after its edge. The logic power bench showed the same state change with the options `method=gear chgtol=1e-16 gmin=1e-15` (DAC_N[2], 0.2 us after its edge, as CMP_P fell), and it went away there with reltol=1e-4 (doc/notes/logic-power-bench-flips.md).

Fix: reltol=1e-4 joins the simulator options of signoff/adc.toml, which the stand-in takes as well. On the logic power bench it cost 1.65 times the CPU.
