# Replica step response

The bias loop steps VB at the start of each low phase and compares the sampled VREP at the next high phase, so the replica must follow within 6.25 us for each decision to see the step before it. The replica is core_inv with VMID at its input and VREP on the switch xnsrep (on), csrep (20 fF), 1.5 fF of wire and the input gate of the bias comparator.

bench/replica_step.sp finds the balance point with a DC sweep of VB, then steps VB by VDD/400 and VDD/25, up and back and down and back, from a PWL source through 100 Ohm. It prints the time to 63% of each step's final change, the share of the change reached 6.25 us after the step, and the gain dVREP/dVB. The gain is negative, since a higher n-well weakens the PMOS. Each step is held for 100 us, or 1 ms at ss_cold, where the replica is slow.

| Corner | VB0 / VDD | Time constant, VDD/400 | Time constant, VDD/25 | Share at 6.25 us | dVREP/dVB |
|---|---|---|---|---|---|
| tt | 0.552 | 2.03 to 2.05 us | 1.80 to 2.05 us | 0.946 to 0.968 | -4.17 to -4.36 |
| ss_cold | 0.721 | 121 to 122 us | 105 to 123 us | 0.037 to 0.043 | -4.12 to -4.38 |
| ff_hot | 0.705 | 0.062 to 0.063 us | 0.057 to 0.062 us | 0.9998 | -4.24 to -4.50 |

At ss_cold a step of VB showed at the next compare with only 4% of its weight, and the loop acted on a VREP that lagged by about ten clocks. A difference-equation model of the loop with that lag limit-cycles through the coarse gear at gains 2 to 5, while a lag of four clocks or less settles.

The fix is a replica of eight unit inverters in parallel (spice/bias_gen.spice), which keeps the balance point and the gain and raises the current eight times. Each unit adds about 4.6 fF of its own drain charge, so the time constant falls to about a third rather than an eighth. The same bench with eight units gives:

| Corner | VB0 / VDD | Time constant, worst step | Share at 6.25 us, worst step | dVREP/dVB |
|---|---|---|---|---|
| tt | 0.551 | 0.62 us | 0.970 | -4.36 to -4.17 |
| ss_cold | 0.721 | 34.8 us | 0.140 | -4.41 to -4.14 |
| ff_hot | 0.704 | 0.026 us | 0.986 | -4.49 to -4.23 |

Sixteen units would bring ss_cold only to about 28 us, because the units' own drain charge then dominates, at twice the replica's power. The loop bench carries these time constants.

The first version of the bench held each step for 50 us, and at ss_cold its post script failed because VREP was still moving at the end of the hold.
