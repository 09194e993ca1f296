# Two inner nodes of the folded transconductor lack a wire load

Found when the netlist was read again after the CI runs: circuits/gm.spice
gives every node an estimated wire load except xca (the CMFB's left load
cascode) and xur (the PMOS-source cascode bias reference). Both are DC bias
nodes between two devices a few microns apart, where a 2 fF load would sit
beside tens of fF of gate and junction capacitance.

Not mended: the figures in the docs come from the CI runs of the netlist
without them, and no run was made with them added. Add 2 fF each with the
next change to the block and rerun gm_cmfb and cmfb at every corner.

Mended: xca and xur carry 2 fF each (XCW32, XCW33 in circuits/gm.spice).
`signoff sim signoff/bierot.toml gm_dr1 gm_cmfb cmfb noise --corner
tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0`
(schematic) reads the figures of the CI run of da3b710, without them, to the printed
digits (gm_dr1
hd3_dbc -67.851 dBc and cmfb pm_deg 65.789 degrees at tt).
