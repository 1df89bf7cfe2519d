.subckt comparator INP INN CK CKB OUTP OUTN VDD VSS VB

* clock inverters
xclockn1 CK CKN VDD VSS VB core_inv
xclockn2 CK CKN VDD VSS VB core_inv
xclockn3 CK CKN VDD VSS VB core_inv
xclockn4 CK CKN VDD VSS VB core_inv
xclockp CKB CKP VDD VSS VB core_inv

* first stage
xtail TAIL CKN VDD VB sg13_lv_pmos w=100u l=0.2u ng=10 $ recharges the tail within 0.5 us at ss_cold, fingers kept at 10u because wider ones lose their current in the model
xinp1 FN INP TAIL VB sg13_lv_pmos w=70u l=0.2u ng=10 $ 41 pA/um at VSG = VDD/2 at ss_cold, the drain and gate charge of 140 um a side sets the noise
xinn1 FP INN TAIL VB sg13_lv_pmos w=70u l=0.2u ng=10 $ cross-quad half, as xinp1
xinn2 FP INN TAIL VB sg13_lv_pmos w=70u l=0.2u ng=10 $ cross-quad half, as xinp1
xinp2 FN INP TAIL VB sg13_lv_pmos w=70u l=0.2u ng=10 $ cross-quad half, as xinp1
xresetp FP CKN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ clears the integration node in under 1 us
xresetn FN CKN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ as xresetp

* trip inverters and start drivers
xtrippn GP FP VSS VSS sg13_lv_nmos w=1u l=0.5u $ n-heavy, dc trip at 0.4 VDD, fires near 0.8 VDD on a fast ramp
xtrippp GP FP VDD VB sg13_lv_pmos w=2u l=0.5u $ a sixth of the balanced p/n ratio
xtripnn GN FN VSS VSS sg13_lv_nmos w=1u l=0.5u $ as xtrippn
xtripnp GN FN VDD VB sg13_lv_pmos w=2u l=0.5u $ as xtrippp
xsharpp1 GP STARTP VDD VSS VB core_inv
xsharpp2 GP STARTP VDD VSS VB core_inv
xsharpn1 GN STARTN VDD VSS VB core_inv
xsharpn2 GN STARTN VDD VSS VB core_inv

* latch
xdrivep SP STARTP VSS VSS sg13_lv_nmos w=4u l=0.5u $ twice the latch nmos, so the head start of the first side is not lost in the stack
xdriven SN STARTN VSS VSS sg13_lv_nmos w=4u l=0.5u $ as xdrivep
xlatchnp LP LN SP VSS sg13_lv_nmos w=2u l=1u $ l = 1u carries more current per fF than 0.5u at ss_cold
xlatchnn LN LP SN VSS sg13_lv_nmos w=2u l=1u $ as xlatchnp
xlatchpp LP LN VDD VB sg13_lv_pmos w=4u l=0.2u $ restores the winning node, l = 0.2u for the most current per fF
xlatchpn LN LP VDD VB sg13_lv_pmos w=4u l=0.2u $ as xlatchpp
xprechargep LP CKP VDD VB sg13_lv_pmos w=0.6u l=0.2u $ restores the latch node within 3 us of reset at ss_cold
xprechargen LN CKP VDD VB sg13_lv_pmos w=0.6u l=0.2u $ as xprechargep

* outputs
xoutpn OUTP LP VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ holds the output low until the latch has split
xoutpp OUTP LP LN VB sg13_lv_pmos w=4u l=0.2u $ fed from the opposite latch node, so it stays off while both nodes sit together
xoutnn OUTN LN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ as xoutpn
xoutnp OUTN LN LP VB sg13_lv_pmos w=4u l=0.2u $ as xoutpp

* wire estimates
cwtail TAIL VSS 3f $ wire estimate, tail strap over the quad
cwfp FP VSS 3f $ wire estimate
cwfn FN VSS 3f $ wire estimate
cwsp STARTP VSS 1f $ wire estimate
cwsn STARTN VSS 1f $ wire estimate
cwlp LP VSS 1f $ wire estimate
cwln LN VSS 1f $ wire estimate
cwckn CKN VSS 2f $ wire estimate
cwckp CKP VSS 1f $ wire estimate
.ends comparator
