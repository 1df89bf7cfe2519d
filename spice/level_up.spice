.subckt level_up IN OUT VDD VDDL VSS VB

* input inverter
xinvert IN INB VDD VSS VB core_inv

* input pair
xpull A IN VSS VSS sg13_lv_nmos w=1u l=1u $ l=1u gives the most current per leakage at 0.30 V, 0 C, about 4x the keeper at ss_cold
xpush C INB VSS VSS sg13_lv_nmos w=0.3u l=1u $ its leakage flows through the mirror while IN is high, so no wider

* wilson mirror
xdiode B B VDDL VDDL sg13_lv_pmos w=0.5u l=0.5u $ mirror input, above threshold on VDDL
xmirror A B VDDL VDDL sg13_lv_pmos w=1u l=0.5u $ 2x the diode
xcascode C A B VDDL sg13_lv_pmos w=0.3u l=0.5u $ output device of the mirror, turned off by A

* keeper
* The mirror leaves A below VDDL, and nothing holds A while the core rail is down. The keeper
* completes the rise and holds A at VDDL. Its current is set by xlimit with its gate on the core
* rail, so xpull still wins at ss_cold, and it is strongest while VDD is low.
xlimit K VDD VDDL VDDL sg13_lv_pmos w=0.15u l=16u $ about 70 nA at ss_cold, a quarter of xpull
xkeep A OUT K VDDL sg13_lv_pmos w=0.6u l=0.13u $ wide, so the keeper joins in before OUT has left its rail by 10%

* output inverter
xoutn OUT A VSS VSS sg13_lv_nmos w=0.15u l=0.5u $ drives one flip-flop input
xoutp OUT A VDDL VDDL sg13_lv_pmos w=0.15u l=2u $ long, low crowbar while the keeper completes A's rise

* wire estimates
cwinb INB VSS 0.5f $ wire estimate
cwa A VSS 1f $ wire estimate
cwc C VSS 1f $ wire estimate
cwk K VSS 0.5f $ wire estimate
cwout OUT VSS 2f $ wire estimate
.ends level_up
