# Folded transconductor: CMFB margin at fast_hot

Symptom: benches/blocks/gm_cmfb.sp read pm_deg = 45.0 at fast_hot and
fast_hot_low_supply, with fu 8 MHz and 57 dB of loop gain, where the circuit
before the fold read 65-67 degrees at 3 MHz.

Cause: the trim pair now carries 24.5 of each side's 54.5 uA (2.4 x MCL2, was
1.5 x), so the loop's transconductance and its unity-gain frequency rose by about
two. At 8 MHz the sense network lags: with 40 fF across each 500 kOhm and MC1's
gate (32u/0.5u) on cm, the divider has its pole near 4 MHz and its zero near
8 MHz, about 18 degrees of lag there. The boosted cascodes also raise the DC loop
gain (higher CM impedance on n1), but not the error, which is set by the
current imbalance over the loop's transconductance.

Fix: 80 fF across each sense resistor (7.2 um cmim) and MC1, MC2 halved to
16u/0.5u: `signoff sim signoff/bierot.toml gm_cmfb --corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0`
gives 65.3, 68.1, 59.7, 64.7 and 59.8 degrees (schematic), and 65.6, 68.7,
59.1, 65.4 and 59.2 with the larger boosters of notes/gm-fold-booster-noise.md.
On the whole filter (`signoff sim signoff/bierot.toml cmfb --corner ... --samples 0`,
the row cmfb_stability) the last circuit reads 58.0 to 70.0 degrees. Lowering the trim
ratio instead (16 sink units, 1.5 x) gave 55 degrees at fast_hot, but it lowers
the loop's transconductance and so widens the CM error's spread over the
corners by about 1.6.
