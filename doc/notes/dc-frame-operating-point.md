# The whole converter's operating point does not converge

With gmin at 1e-15 S, the operating point of the dc frame failed at ss_cold, and after the level shifter gained its keeper it failed at tt too. ngspice then falls back to a transient operating point, which ignores the frame's initial conditions, so VB started at 0.048 V against a balance point of 0.216 V, or the run stopped with "timestep too small" at t = 0.

A first repair gave the floating nodes initial conditions: the pump capacitors and the sampled pair of the bias loop, which float behind open switches, and each shifter's keeper, which makes its output stage bistable. It was not enough. In the stand-in sweep at tt run by .ci/run, the frame at the centre of code 32 failed (gmin and source stepping failed, and the transient operating point stopped), and the frames at codes 288 and 928 fell back from gmin stepping. Rerun on the stand-in at tt with both rails up from t = 0, the frames at codes 32 and 512 failed the same way (gmin stepping, source stepping and the transient operating point), so the input level was not the cause and no single node was at fault.

Cause: with both rails up, the operating point of about 1,800 devices, with bistable shifters, kit flip-flops held in reset and weak-inversion nodes that float but for gmin, has several solutions and Newton's method does not find one from the zero start. Raising itl1, gminsteps and srcsteps changed nothing (code 32, tt).

Fix: bench/dc_frame.sp now starts with both rails at zero, where the operating point is trivial, and raises VDDL over 0.5 us and then VDD over the next 0.5 us, during reset, as the chip's own supplies come up. The shifters then take the state that their keepers give on a ramp, so their initial conditions were dropped. The rail steps couple into VB through its n-well junctions and the pump switches and moved it by 35 mV at tt, so an ideal switch in the bench holds VB at the balance point until 4 us, 1 us before the first clock edge, and dc_sweep now checks VB at that edge. With this start the operating point converged by gmin stepping at tt (code 32) and without it at ss_cold (code 512), and the ss_cold frame at the centre of code 512 read 512 (stand-in, schematic).
