# Precharged latch regenerates too slowly at ss_cold

With the first stage sped up, the first cut's latch (nodes precharged to VDD, discharged from the start signals, pmos restore) still took about 2 us to split from a 25 mV difference at ss_cold. Both nodes fall together to about 0.12 V, where the cross-coupled pmos see VSG of about 0.18 V and carry a fraction of a nA on 20 fF. Narrower pmos and a smaller latch nmos gained 0.3 us.

The latch now rests at VSS and is lifted by pmos switches from the detectors, with a cross-coupled nmos pair that pulls the other node down. The nmos gates rise towards VDD while regenerating, where the nmos are strong. From 0.5 LSB to 0.01 LSB the decision now takes 0.3 us longer at ss_cold, against 1.8 us before.

A version with a cross-coupled pmos in series with each lift stopped at the same metastable point near 0.12 V, and is not used.
