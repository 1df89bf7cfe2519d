# LVS refuses the core's wire estimates

LVS of the drawn core against spice/core.spice fails before any matching when the schematics carry capacitors with a `$ wire estimate` comment, because signoff treats them as ideal elements that cannot be drawn. The drawn core's extraction carries the wiring that these estimates stood for, so the blocks of the core lose them:

| File | Lines | State |
|---|---|---|
| spice/comparator.spice | cwtail, cwtailn, cwfp, cwfn, cwep, cwen, cwlp, cwln, cwckn, cwckp | removed |
| spice/core_inv.spice | cw | removed |
| spice/core.spice | cwvb | still in place |
| spice/bias_gen.spice | cwtap, cwmid, cwrep, cwsrep, cwsmid, cwck, cwo1, cwo2, cwhigh, cwvb | still in place |

core_inv is also the input inverter of level_up, which is not drawn, so its 0.5 fF is now an estimate on INB in spice/level_up.spice. level_up keeps its own estimates.

Until the lines of spice/core.spice and spice/bias_gen.spice are removed, `signoff run signoff/core.toml` reports LVS as open with 11 ideal elements. On a copy of the project with those lines also removed, `signoff run signoff/core.toml --only lvs` matched the drawn core, 126 devices and 20 ports.

The comparator's schematic now has no wiring on its internal nodes, so its schematic benches (comparator_timing, comparator_noise) see less capacitance than the drawn core. For comparator_noise that makes the estimate pessimistic, because the wiring on FP, FN, EP and EN adds to the charge integrated before the trip.
