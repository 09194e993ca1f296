# Two inner nodes of the folded transconductor lack a wire load

Found when the netlist was read again after the CI runs: circuits/gm.spice
gives every node an estimated wire load except xca (the CMFB's left load
cascode) and xur (the PMOS-source cascode bias reference). Both are DC bias
nodes between two devices a few microns apart, where a 2 fF load would sit
beside tens of fF of gate and junction capacitance.

Not mended: the figures in the docs come from the CI runs of the netlist
without them, and no run was made with them added. Add 2 fF each with the
next change to the block and rerun gm_cmfb and cmfb at every corner.

Mended with the booster and trim change (notes/gm-booster-loop.md,
notes/gm-trim-offset.md): xca and xur carry 2 fF each (XCW32, XCW33), as do the
new inner nodes xcx, bzp and bzn; the booster's output and its cascode's gate,
now two ports that the top ties, carry 1 fF each where the one net carried 2 fF.
gm_cmfb and cmfb were run at every corner with them (the tables of
notes/gm-trim-offset.md).
