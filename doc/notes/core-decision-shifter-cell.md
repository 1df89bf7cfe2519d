# Core decision row not measured with the shifter as a cell

The first signoff/core.toml listed comparator, bias_gen, core_inv and level_up as cells without a layout, so that LVS and the decision deck could find their subcircuits. signoff then declined to measure core_decision on the extracted core, because level_up, a cell of the deck, has no layout yet. It ran the row on the schematic only.

The core is now the only cell. Its schematic lists the four files of its own subcircuits (core, comparator, bias_gen, core_inv), and the deck includes spice/level_up.spice and spice/core_inv.spice for the shifter load. The shifter's devices are then noted as kit devices that are in no layout, and the row is measured on the extracted core. ngspice ignores the second definition of core_inv when the row runs on the schematic.
