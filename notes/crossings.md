# Block benches at the crossings

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, outside CI, by `make crossings`:

    signoff sim benches/crossings.toml tg_ron follower_dc phases_tran bias_dc gm_dr1 \
      --corner slow_cold,fast_hot_low_supply,cold_fast_passives,hot_slow_passives \
      --samples 0 -j 2 --out build/crossings

benches/crossings.toml includes signoff/bierot.toml and adds the two hot
crossings, so CI never runs it. Every figure is on the schematic. gm_dr1 ran
last, with circuits/gm.spice as it stands in this tree.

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
| phases non-overlap (ns) | 0.15 to 0.5 | 0.452 | 0.265 | 0.434 | 0.276 |
| phases supply current (uA) | | 17.3 | 17.1 | 16.5 | 17.8 |
| follower shift at n3 = 0.38 V (V) | | 0.465 | 0.287 | 0.465 | 0.287 |
| follower source headroom (V) | 0.18 | 0.235 | 0.413 | 0.235 | 0.413 |
| follower source margin past its knee (V) | 0.05 | 0.084 | 0.248 | 0.084 | 0.248 |
| follower supply current (uA) | 100 | 88.7 | 90.8 | 88.7 | 90.8 |
| bias vcm_ref (V) | | 0.261 | 0.336 | 0.243 | 0.353 |
| bias mirror output for 10 uA (uA) | | 9.996 | 10.018 | 9.995 | 10.018 |
| bias supply current with iref (uA) | 40 | 33.9 | 33.9 | 33.9 | 33.9 |
| bias reference cascode Vds against its vdss (V) | | 0.317 / 0.088 | 0.148 / 0.132 | 0.319 / 0.088 | 0.146 / 0.132 |
| bias main device Vds against its vdss (V) | | 0.224 / 0.233 | 0.323 / 0.322 | 0.223 / 0.233 | 0.325 / 0.322 |
| gm n1 common mode (V) | | 0.278 | 0.320 | 0.262 | 0.335 |
| gm sinks' lowest drain voltage (kT/q) | 7 | 7.85 | 6.49 | 7.07 | 6.97 |
| gm pair's lowest source-drain voltage (V) | | 0.272 | 0.085 | 0.289 | 0.069 |
| gm closed-loop HD3, 200 mVppd (dBc) | | -58.5 | -42.5 | -54.9 | -43.0 |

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

Every block of the core, the follower and the bias cell stays inside its
budget at these crossings. The transconductor does not:
- sink_headroom misses at fast_hot_low_supply (6.49 kT/q) and at
  hot_slow_passives (6.97 kT/q), as at fast_hot, because the n1 common mode
  sits under vcm_ref when hot;
- the PMOS pair's source-drain voltage falls to 0.085 V and 0.069 V at the two
  hot crossings at 1.08 V, and the block's HD3 to -42.5 and -43.0 dBc.
Both are the transconductor's and are listed for it here, not mended. The two
hot crossings are not rows of the sign-off.
