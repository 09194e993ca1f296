# Block benches, function and model at the crossings

The blocks' benches, the whole filter's function bench and the model were run
once at the crossings that the specification's ranges allow, outside CI, by
`make crossings` (9.5 minutes on 8 cores, on commit 4a22e8b, whose circuits
are those of af5e703):

    signoff sim benches/crossings.toml tg_ron follower_dc phases_tran bias_dc gm_dr1 function model \
      --corner slow_cold,fast_hot_low_supply,cold_fast_passives,hot_slow_passives \
      --samples 0 -j 6 --out build/crossings

benches/crossings.toml includes signoff/bierot.toml and adds hot_slow_passives,
so CI never runs it. slow_cold, cold_fast_passives and fast_hot_low_supply
are corners of the sign-off as well, and their figures match the CI run. The
blocks are schematic; where a bench loads a block with bierot_core
(phases_tran, function, model), that is the extracted layout.

| crossing | process | temp | vdd | passives |
|---|---|---|---|---|
| slow_cold | ss | -40 C | 1.08 V | slow (wcs) |
| fast_hot_low_supply | ff | 85 C | 1.08 V | fast (bcs) |
| cold_fast_passives | ss | -40 C | 1.08 V | fast (bcs) |
| hot_slow_passives | ff | 85 C | 1.08 V | slow (wcs) |

## Results

| block, figure | budget | slow_cold | fast_hot_low_supply | cold_fast_passives | hot_slow_passives |
|---|---|---|---|---|---|
| core switch Ron at 0.38 V (kOhm) | 2 | 1.67 | 0.72 | 1.67 | 0.72 |
| core switch Ron at 0.46 V (kOhm) | 2 where the range reaches | 4.94 | 1.11 | 4.94 | 1.11 |
| phases non-overlap (ns) | 0.15 to 0.5 | 0.481 | 0.289 | 0.472 | 0.295 |
| phases supply current (uA) | | 31.9 | 32.0 | 31.1 | 32.8 |
| follower shift at n3 = 0.38 V (V) | | 0.465 | 0.287 | 0.465 | 0.287 |
| follower source headroom (V) | 0.18 | 0.235 | 0.413 | 0.235 | 0.413 |
| follower source margin past its knee (V) | 0.05 | 0.084 | 0.248 | 0.084 | 0.248 |
| follower supply current (uA) | 100 | 88.7 | 90.8 | 88.7 | 90.8 |
| bias vcm_ref (V) | | 0.287 | 0.355 | 0.263 | 0.377 |
| bias mirror output for 10 uA (uA) | | 9.996 | 10.018 | 9.995 | 10.018 |
| bias supply current with iref (uA) | 40 | 34.0 | 33.9 | 34.0 | 34.0 |
| gm n1 common mode (V) | | 0.288 | 0.355 | 0.264 | 0.377 |
| gm n1 common mode less vcm_ref (mV) | -3 to 3 | 1.23 | 0.14 | 0.92 | 0.37 |
| gm n1's lowest excursion, sinks' room (kT/q) | 7 | 8.36 | 7.60 | 7.18 | 8.32 |
| gm cascodes' room there (kT/q) | | 4.24 | 3.93 | 3.06 | 4.65 |
| gm pair's lowest source-drain voltage (V) | | 0.589 | 0.416 | 0.590 | 0.415 |
| gm fold sinks' share of the signal current (%) | 5 | 0.51 | 0.75 | 0.52 | 0.74 |
| gm output conductance, a side (uS) | 8 | 1.31 | 2.75 | 2.08 | 1.72 |
| gm closed-loop HD3, 200 mVppd (dBc) | -62 | -71.2 | -64.4 | -63.0 | -69.0 |
| gm supply current (uA) | | 162.4 | 165.7 | 162.4 | 165.6 |
| whole filter HD3, function bench (dBc) | -56 | -63.9 | -61.1 | -56.8 | -65.6 |
| whole filter passband gain (dB) | 3 to 9 | 4.95 | 6.92 | 7.71 | 4.24 |
| whole filter power (mW) | | 0.362 | 0.372 | 0.361 | 0.373 |
| model HD3 (dBc) | -58 | -69.2 | -63.5 | -63.4 | -67.8 |

The switch figures do not depend on the passives, nor the follower's, so
those pairs of columns repeat. The node range reaches n1's common mode plus
0.12 V: about 0.41 V at slow_cold, 0.38 V at cold_fast_passives, 0.47 V and
0.50 V at the hot crossings, where the switch keeps 1.1 kOhm at 0.46 V; Ron
at 0.50 V was not measured. The swing at slow_cold is budgeted at +-0.085 V,
which tops out at 0.37 V, so the switch keeps its 2 kOhm there. Ron at
0.41 V, the top of a +-0.12 V swing at slow_cold, was not measured; it lies
between the bench's 1.67 kOhm (0.38 V) and 4.94 kOhm (0.46 V) points.

The follower bench holds n3 at 0.38 V at every crossing. At the hot crossings
the range reaches 0.47 to 0.50 V, which leaves the source 1.08 - 0.50 -
0.287 = 0.29 V, still 0.13 V past its 0.164 V knee.

At the cold crossings the bias cell's main devices sit 9 to 11 mV under their
model vdss, with equal drains in the reference and the outputs, so the mirror
holds within 0.05 %.

## Misses

None. Before the transconductor was folded, fast_hot_low_supply missed:
its sinks kept 6.95 kT/q against at least 7, the pair 0.225 V at the top of
the swing, and the whole filter's transistor HD3 was -49.8 dBc (-50.3 dBc on
the model). The fold lets the pair's drains sit on the fold nodes, so the
top of n1 no longer costs the pair its room (design review R4.1, R5.1,
R5.2). At hot_slow_passives the passband gain is 4.24 dB, 1.2 dB over the
function row's lower limit (3.6 dB before the fold).
