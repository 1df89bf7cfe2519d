# The whole converter's operating point does not converge

With gmin at 1e-15 S, the operating point of the dc frame failed at ss_cold, and after the level shifter gained its keeper it failed at tt too. ngspice then falls back to a transient operating point, which ignores the frame's initial conditions, so VB started at 0.048 V against a balance point of 0.216 V, or the run stopped with "timestep too small" at t = 0.

Two groups of nodes have no defined dc level. The pump capacitors and the sampled pair of the bias loop float behind open switches, and the shifters' keepers make their output stages bistable. bench/dc_frame.sp now gives both by initial conditions: the pumps precharged, the sampled pair at VDD/2, and each shifter in the state of a low input. With them the frame at the centre of code 512 converges by gmin stepping at tt.

Open: in the stand-in sweep at tt run by .ci/run, the frame at the centre of code 32 still failed (gmin and source stepping failed, and the transient operating point stopped), and the frames at codes 288 and 928 also fell back from gmin stepping. The frame at ss_cold failed as well. The node that does not converge has not been found yet.
