# Degeneration fault judged on the model's HD3 again

Symptom: the planted fault tests/faults/gm_degeneration_tenth.patch could only
be judged on the transconductor's own row (gm_hd3), so no circuit fault moved
a figure of the model. Under the fault the model bench stopped at slow_cold
with "switch node voltage reached -0.224 .. +0.3016 V, outside the table's
-0.3 .. +0.3 V" (notes/fault-degeneration-model-range.md).

Cause: the block sweeps covered the nodes' budgeted range with some margin,
not every voltage a node can reach. A grossly faulted transconductor swings
the nodes to the rails.

Fix: the model bench sweeps the switch and the follower from 0.3 V under vss
to 0.3 V over vdd at each corner, and the node difference of the
transconductor's table over +-1.2 V. The switch's resistance is taken as the
difference of two sweeps (1 mV across the switch, then none), so the node's
own junctions, which conduct past the rails, drop out; a switch that passes
under 1 nS is taken as open at 1 GOhm, and the model interpolates the logarithm
of Ron, which climbs by decades near mid-supply. With the fault applied to a
copy (`cp -a` of the worktree, `patch -p1 < tests/faults/gm_degeneration_tenth.patch`),
`signoff sim signoff/bierot.toml model --corner
tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0 -j 1`
reads (model, on the faulted schematic, core extracted):

| corner | Gm (uS) | model HD3 (dBc) |
|---|---|---|
| tt | 284.5 | -17.2 |
| slow_cold | 309.4 | -2.6 |
| fast_hot | 268.3 | -18.3 |
| cold_fast_passives | 333.6 | -14.1 |
| fast_hot_low_supply | 265.2 | -18.1 |

Every corner misses the row hd3 (at most -50 dBc), so the [[fault]] entry is
back on spec:hd3. The intact circuit's model HD3 is unchanged to 0.01 dB at
slow_cold and cold_fast_passives (-69.15 and -63.37 dBc, `signoff sim
signoff/bierot.toml model --corner cold_fast_passives,slow_cold --samples 0
--out build/model/m1`).
