# Nmos-path detector held the latch through reset

In the first run of the two-path comparator at ss_cold, the 0.5 LSB case at VDD/2 decided and then held its output through the reset phase and the whole next phase. The detector of the nmos path (24u pmos over a 0.3u nmos) was still high 5 us after its node had been restored, because its own nmos pulls it down with a few hundred pA. The start signal stayed on, so the latch could not reset. Its node was also restored slowly, since the 2u precharge charged about 80 fF.

Each detector output is now cleared by an nmos on CKN at the reset edge, the pmos-path detectors are pulled up by a pmos on CKP, and the precharge is 3u in two fingers.
