.subckt comparator INP INN CK CKB OUTP OUTN VDD VSS VB

* clock inverters
xclockn CK CKN VDD VSS VB core_inv
xclockp1 CKB CKP VDD VSS VB core_inv
xclockp2 CKB CKP VDD VSS VB core_inv

* pmos path, decides at low common mode
xtailp TAIL CKN VDD VB sg13_lv_pmos w=10u l=0.2u ng=2 $ lifts the tail within 0.3 us of the edge at ss_cold, 2u took 1.5 us
xinp1 FN INP TAIL VB sg13_lv_pmos w=14u l=0.2u ng=2 $ 28u a side, l = 0.2u gives the most current per fF of gate, about 35 fF a side on the top plate
xinn1 FP INN TAIL VB sg13_lv_pmos w=14u l=0.2u ng=2 $ cross-quad half, as xinp1
xinn2 FP INN TAIL VB sg13_lv_pmos w=14u l=0.2u ng=2 $ cross-quad half, as xinp1
xinp2 FN INP TAIL VB sg13_lv_pmos w=14u l=0.2u ng=2 $ cross-quad half, as xinp1
xresetp FP CKN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ clears the integration node in under 1 us
xresetn FN CKN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ as xresetp
xcfp FP VSS cap_cmim w=8.5u l=8.5u $ about 110 fF, sets the charge integrated to the trip and so the noise
xcfn FN VSS cap_cmim w=8.5u l=8.5u $ as xcfp

* nmos path, decides at high common mode
* at ss_cold an nmos at vgs = vdd/2 carries about ten times the current per fF of a pmos at vsg = vdd/2, so this path takes the msb
xtailn TAILN CKP VSS VSS sg13_lv_nmos w=2u l=0.5u $ well above the pair current at vdd/2
xnp1 EP INP TAILN VSS sg13_lv_nmos w=4u l=1u $ 8u a side, l = 1u carries the most current per fF at ss_cold, 9u raised the top-plate parasitic to 6.4% at ff_hot
xnn1 EN INN TAILN VSS sg13_lv_nmos w=4u l=1u $ cross-quad half, as xnp1
xnn2 EN INN TAILN VSS sg13_lv_nmos w=4u l=1u $ cross-quad half, as xnp1
xnp2 EP INP TAILN VSS sg13_lv_nmos w=4u l=1u $ cross-quad half, as xnp1
xpresetp EP CKP VDD VB sg13_lv_pmos w=3u l=0.2u ng=2 $ restores the integration node to vdd within 2 us of reset at ss_cold
xpresetn EN CKP VDD VB sg13_lv_pmos w=3u l=0.2u ng=2 $ as xpresetp
xcep EP VSS cap_cmim w=4.5u l=4.5u $ about 31 fF, with the detector gate and about 44 fF of drawn wiring it sets the charge to the trip
xcen EN VSS cap_cmim w=4.5u l=4.5u $ as xcep

* trip detectors, pmos path
xtrippn GP FP GPS VSS sg13_lv_nmos w=5u l=1u $ n-heavy, trips near 0.13 v at ss_cold, 4u decided 0.2 us later on the drawn core and 6u left the noise at its limit at ff_hot
xtrippp GP FP VDD VB sg13_lv_pmos w=0.75u l=0.5u $ weak, a 2u pull-up held the trip above 0.2 v at ss_cold
xgresetp GP CKP VDD VB sg13_lv_pmos w=0.5u l=0.2u $ restores the detector within the reset phase, its own pull-up is too weak
xtripnn GN FN GNS VSS sg13_lv_nmos w=5u l=1u $ as xtrippn
xtripnp GN FN VDD VB sg13_lv_pmos w=0.75u l=0.5u $ as xtrippp
xgresetn GN CKP VDD VB sg13_lv_pmos w=0.5u l=0.2u $ as xgresetp

* trip detectors, nmos path
xtripep KP EP VSS VSS sg13_lv_nmos w=0.3u l=0.2u $ weak, l = 0.2u has the least nmos current
xtripepp KP EP VDD VB sg13_lv_pmos w=24u l=0.2u ng=4 $ p-heavy, trips near a quarter of vdd at ss_cold, where its current has risen enough to switch the node
xtripen KN EN VSS VSS sg13_lv_nmos w=0.3u l=0.2u $ as xtripep
xtripenp KN EN VDD VB sg13_lv_pmos w=24u l=0.2u ng=4 $ as xtripepp
xkresetp KP CKN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ clears the detector at the reset edge, its own pull-down takes microseconds
xkresetn KN CKN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ as xkresetp
xsharpep1 KPB KP KPS VSS sg13_lv_nmos w=2u l=0.5u $ pulls the lift gate and about 26 fF of drawn wiring down
xsharpep1p KPB KP VDD VB sg13_lv_pmos w=2u l=0.2u $ restores the lift gate in reset
xsharpen1 KNB KN KNS VSS sg13_lv_nmos w=2u l=0.5u $ as xsharpep1
xsharpen1p KNB KN VDD VB sg13_lv_pmos w=2u l=0.2u $ as xsharpep1p

* latch
* the latch nodes rest low and are lifted by the first detector to fire, while the nmos pair pulls the other node down.
* the nmos regenerate with their gates rising towards vdd, where they are strong, rather than at a metastable point near vdd/2
* where the pmos of a cross-coupled pair carry almost no current at ss_cold
xrisep1 LP GP VDD VB sg13_lv_pmos w=12u l=0.2u ng=2 $ lift from the pmos path, 4u decided 0.45 us later at ss_cold, 16u held both latch nodes up at ff_hot
xrisep2 LP KPB VDD VB sg13_lv_pmos w=12u l=0.2u ng=2 $ lift from the nmos path, as xrisep1
xrisen1 LN GN VDD VB sg13_lv_pmos w=12u l=0.2u ng=2 $ as xrisep1
xrisen2 LN KNB VDD VB sg13_lv_pmos w=12u l=0.2u ng=2 $ as xrisep2
xcrossp LP LN VSS VSS sg13_lv_nmos w=9u l=0.5u ng=2 $ must beat both lifts of its side at ff_hot, where both paths fire within 20 ns, so it grows with the lifts
xcrossn LN LP VSS VSS sg13_lv_nmos w=9u l=0.5u ng=2 $ as xcrossp
xclearp LP CKN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ clears the latch node within the reset phase
xclearn LN CKN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ as xclearp

* outputs
* each output is the inverse of the losing node supplied from the winning one, so it stays low while both nodes rise together
xoutpn OUTP LN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ holds the output low until the latch has split
xoutpp OUTP LN LP VB sg13_lv_pmos w=8u l=0.2u ng=2 $ drives the shifter input and about 31 fF of drawn wiring, a sharper edge saves the shifter 0.25 us at ss_cold
xoutnn OUTN LP VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ as xoutpn
xoutnp OUTN LP LN VB sg13_lv_pmos w=8u l=0.2u ng=2 $ as xoutpp
xoutpr OUTP CKN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ clears the output in reset, when its pmos source falls with the latch node
xoutnr OUTN CKN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ as xoutpr

* lift release
* once an output is up, the other side's detectors lose their pull-down and are pulled high, so its lifts turn off.
* otherwise the losing side conducts from its lifts through its nmos for the rest of the phase, 16 pC a decision at tt.
* a stop device in series with the lifts did the same but cost them a third of their current at ss_cold
xsensep OUTPB OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ small, light load on the output
xsensepp OUTPB OUTP VDD VB sg13_lv_pmos w=1u l=0.2u $ as xsensep
xsensen OUTNB OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ as xsensep
xsensenp OUTNB OUTN VDD VB sg13_lv_pmos w=1u l=0.2u $ as xsensep
xcutgp GPS OUTNB VSS VSS sg13_lv_nmos w=5u l=0.5u $ twice the detector nmos in w/l, so the trip slows little
xcutgn GNS OUTPB VSS VSS sg13_lv_nmos w=5u l=0.5u $ as xcutgp
xcutkp KPS OUTNB VSS VSS sg13_lv_nmos w=4u l=0.5u $ twice its inverter nmos
xcutkn KNS OUTPB VSS VSS sg13_lv_nmos w=4u l=0.5u $ as xcutkp
xreleasegp GP OUTNB VDD VB sg13_lv_pmos w=0.5u l=0.2u $ turns the lift off within the phase, no fight once the pull-down is cut
xreleasegn GN OUTPB VDD VB sg13_lv_pmos w=0.5u l=0.2u $ as xreleasegp
xreleasekp KPB OUTNB VDD VB sg13_lv_pmos w=0.5u l=0.2u $ as xreleasegp
xreleasekn KNB OUTPB VDD VB sg13_lv_pmos w=0.5u l=0.2u $ as xreleasegp
.ends comparator
