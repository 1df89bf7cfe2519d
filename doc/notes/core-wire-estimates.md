# LVS refuses the core's wire estimates

LVS of the drawn core against spice/core.spice fails before any matching: signoff lists 33 elements that cannot be drawn (xcomparator/xclockn/cw, xcomparator/cwtail and 31 more). Each is a capacitor with a `$ wire estimate` comment. With those lines removed from copies of the schematics, the layout matches (125 devices and 20 ports), and the extraction gives the wiring that the estimates stood for.

The drawn core needs these lines removed:

| File | Lines |
|---|---|
| spice/core.spice | cwvb |
| spice/comparator.spice | cwtail, cwtailn, cwfp, cwfn, cwep, cwen, cwlp, cwln, cwckn, cwckp |
| spice/bias_gen.spice | cwtap, cwmid, cwrep, cwsrep, cwsmid, cwck, cwo1, cwo2, cwhigh, cwvb |
| spice/core_inv.spice | cw |

core_inv is also the input inverter of level_up, which is not drawn, so its 0.5 fF moves into level_up as an estimate on INB. level_up keeps its own estimates.
