.subckt level_up IN OUT VDD VDDL VSS VB

* input inverter
xinvert IN INB VDD VSS VB core_inv

* input pair
xpull A IN VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ narrow, its off leakage at VDDL is 240 pA/um at tt
xpush C INB VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ as xpull

* wilson mirror
xdiode B B VDDL VDDL sg13_lv_pmos w=0.5u l=0.5u $ mirror input, above threshold on VDDL
xmirror A B VDDL VDDL sg13_lv_pmos w=2u l=0.5u $ 4x the diode, holds A near VDDL against the leakage of xpull
xcascode C A B VDDL sg13_lv_pmos w=0.5u l=0.5u $ output device of the mirror, turned off by A

* output inverter
xoutn OUT A VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ drives one flip-flop input
xoutp OUT A VDDL VDDL sg13_lv_pmos w=0.3u l=1u $ long, A sits a little below VDDL when high

* wire estimates
cwa A VSS 1f $ wire estimate
cwc C VSS 1f $ wire estimate
cwout OUT VSS 2f $ wire estimate
.ends level_up
