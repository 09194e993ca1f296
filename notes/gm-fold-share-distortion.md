# Folded transconductor: the fold node set HD3

Symptom: the first fold (circuits/gm.spice with the pair's drains on the fold
nodes xp, xn and the NMOS cascodes' gates on ncas) gave hd3_dbc -54.5 dBc on
benches/blocks/gm_dr1.sp at tt, against -59.5 before the fold, although the
pair's own drain currents read -65.9 dBc along the bench's trajectory.

Cause: each fold node moved with its cascode's current (a logarithm, since the
cascode runs in weak inversion and carries 17.5 +- 7 uA) and with v(n1) through
the cascode's drain dependence at 2-4 kT/q. The sinks took 10-22 % of the signal
current (fold_share_pct), a share that varied with the fold voltage. In the
kit's model a weak-inversion sink at 4.8 kT/q still has 0.02-0.026 I/UT of
output conductance (0.1 I/UT at 3 kT/q), about 2.5 times the ideal exponential,
so lifting the fold node helped little, and it cost the cascodes their room.
A diagnostic DFT of the device currents (the run folder's deck, `ngspice -b`,
schematic, tt) put the cascodes' current at -52.6 dBc and at -58.6 dBc with
n1 held still.

What did not fix it (notes/gm-fold-attempts.md, attempts 2 to 4): more cascode
current (25-35 uA a side, -57.5 to -58.7 dBc at up to 175 uA), a lower or
higher fold node (-54 to -61 dBc, with the share at 11-33 % and Gm falling to
47 uS), and longer cascodes (-50.8 dBc).

Fix: each cascode's gate is driven by a small booster (PMOS pair, 5 uA) that
holds its fold node at xsd, the sink reference's own drain voltage. The share
fell to 0.5-0.8 % and the output conductance to 1.3-2.8 uS a side at the six
corners, and the fixed sinks now mirror their reference at equal drain
voltage (notes/gm-fold-attempts.md, attempt 12). The booster must
be fast at 1 MHz: with 2.5 uA and a 100u/1u cascode the closed loop read
-55.0 dBc while the held copy read -64.1; with 5 uA and a 50u/0.5u cascode the
two agree (-63.0 and -63.9 dBc at tt).
