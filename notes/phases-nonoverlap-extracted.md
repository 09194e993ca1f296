# Phase non-overlap over 0.5 ns with the drawn core's gate lines

Symptom: `signoff sim benches/crossings.toml phases_tran --corner
slow_cold,cold_fast_passives,fast_hot_low_supply,hot_slow_passives
--samples 0` gave 0.637 ns of non-overlap at slow_cold and 0.619 ns at
cold_fast_passives, against the 0.15-0.5 ns budget; the same bench had given
0.45 ns on the schematic core.

Cause: the bench loads the phases with bierot_core, which is now the
extracted layout: each p and pb line carries 21-23 fF of wiring in the core
(build/extracted netlist of the run) beside the phases' own estimated 10 fF.
The drivers and the NOR that follows each line are slower by that much, most
of all at ss, -40 C, 1.08 V.

Fix, two steps with the same command at the six corners and crossings: the
p driver doubled (NMOS 4 um, PMOS 8 um) and the pb driver doubled (2 um,
4 um): 0.557 ns at slow_cold. Then the NOR's series PMOS 1.4 to 2 um: 0.30 ns
at tt, 0.48 at slow_cold, 0.47 at cold_fast_passives, 0.20 at fast_hot,
0.29-0.30 at the hot crossings at 1.08 V. The phases draw 35 uA at tt in
that bench, 27 uA before.
