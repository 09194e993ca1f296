# Block benches at the crossings

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, outside CI, by `make crossings`:

    signoff sim benches/crossings.toml tg_ron follower_dc phases_tran bias_dc gm_dr1 \
      --corner slow_cold,fast_hot_low_supply,cold_fast_passives,hot_slow_passives \
      --samples 0 -j 2 --out build/crossings

benches/crossings.toml includes signoff/bierot.toml and adds the two hot
crossings, so CI never runs it. The blocks are schematic; where a bench
loads a block with bierot_core (phases_tran), that is the extracted layout.
The table is the last run of that command, with the cascoded transconductor
and the phase drivers as they stand, plus the whole filter's function bench
at the two hot crossings (`signoff sim benches/crossings.toml function
--corner fast_hot_low_supply,hot_slow_passives --samples 0`, extracted core).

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
| phases non-overlap (ns) | 0.15 to 0.5 | 0.482 | 0.289 | 0.472 | 0.295 |
| phases supply current (uA) | | 31.9 | 32.0 | 31.1 | 32.8 |
| follower shift at n3 = 0.38 V (V) | | 0.465 | 0.287 | 0.465 | 0.287 |
| follower source headroom (V) | 0.18 | 0.235 | 0.413 | 0.235 | 0.413 |
| follower source margin past its knee (V) | 0.05 | 0.084 | 0.248 | 0.084 | 0.248 |
| follower supply current (uA) | 100 | 88.7 | 90.8 | 88.7 | 90.8 |
| bias vcm_ref (V) | | 0.261 | 0.336 | 0.243 | 0.353 |
| bias mirror output for 10 uA (uA) | | 9.996 | 10.018 | 9.995 | 10.018 |
| bias supply current with iref (uA) | 40 | 33.9 | 33.9 | 33.9 | 33.9 |
| bias reference cascode Vds against its vdss (V) | | 0.317 / 0.088 | 0.148 / 0.132 | 0.319 / 0.088 | 0.146 / 0.132 |
| bias main device Vds against its vdss (V) | | 0.224 / 0.233 | 0.323 / 0.322 | 0.223 / 0.233 | 0.325 / 0.322 |
| gm n1 common mode (V) | | 0.280 | 0.335 | 0.263 | 0.350 |
| gm sinks' lowest drain voltage (kT/q) | 7 | 7.97 | 6.95 | 7.13 | 7.47 |
| gm pair's lowest source-drain voltage (V) | | 0.384 | 0.225 | 0.402 | 0.208 |
| gm closed-loop HD3, 200 mVppd (dBc) | | -61.9 | -51.9 | -58.2 | -52.4 |
| whole filter HD3, function bench (dBc) | -50 | -58.9 (sign-off corner) | -49.8 | -55.0 (sign-off corner) | -52.6 |
| whole filter passband gain (dB) | 3 to 9 | 4.5 | 5.7 | 6.7 | 3.6 |

The switch figures do not depend on the passives, nor the follower's, so
those pairs of columns repeat. The node range reaches n1's common mode plus
0.12 V: about 0.40 V at slow_cold, 0.38 V at cold_fast_passives, 0.44 V and
0.46 V at the hot crossings. The swing at slow_cold is budgeted at +-0.085 V,
which tops out at 0.36 V, so the switch keeps its 2 kOhm there. Ron at 0.40 V,
the top of a +-0.12 V swing at slow_cold, was not measured; it lies between
the bench's 1.67 kOhm (0.38 V) and 4.94 kOhm (0.46 V) points.

The follower bench holds n3 at 0.38 V at every crossing. At the hot crossings
the range reaches 0.46 V, which leaves the source 1.08 - 0.46 - 0.287 =
0.33 V, still 0.17 V past its 0.164 V knee.

At the cold crossings the bias cell's main devices sit 9 to 11 mV under their
model vdss, with equal drains in the reference and the outputs, so the mirror
holds within 0.05 %.

## Misses

Every block of the core, the phases, the follower and the bias cell stays
inside its budget at these crossings. The phases needed larger drivers once
the drawn core's gate lines loaded them (notes/phases-nonoverlap-extracted.md).
The transconductor does not, at ff, 85 C, 1.08 V (fast_hot_low_supply):
- sink_headroom reads 6.95 kT/q against at least 7, as the n1 common mode
  sits on vcm_ref (cm_err_mv -1.5) when hot;
- the PMOS pair keeps 0.225 V at the top of the swing, and the whole filter's
  transistor HD3 is -49.8 dBc, 0.2 dB past the specification's -50 (a row
  that the model judges, at the sign-off corners).
The window between the two is too narrow at 1.08 V when hot: the pair wants
the top of n1 lower and the sinks want its bottom higher (design review
R4.1). The model, from block simulations at the same crossing
(`signoff sim benches/crossings.toml model --corner
fast_hot_low_supply,hot_slow_passives --samples 0`), gives -50.3 dBc there and
-53.3 dBc at hot_slow_passives. Not mended; listed in signoff/pending. At hot_slow_passives the
passband gain is 3.6 dB, 0.6 dB over the function row's lower limit.
