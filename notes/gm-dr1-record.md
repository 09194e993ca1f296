# DR1 at block level: the transconductor against its input and v(n1)

Run: `make dr1` (`signoff sim signoff/bierot.toml gm_dr1 --corner tt`), and
the same bench with `--corner slow_cold`, `fast_hot` and `cold_fast_passives`
(`--samples 0`), on the schematic of circuits/gm.spice with the bias cell,
n1 loaded with 2.5 pF per side and 31.25 kOhm across. What each figure means
is in the header of benches/blocks/gm_dr1.sp. The grid sweeps vid over
+-0.1 V and the n1 pair's difference over +-0.24 V (each node +-0.12 V about
the closed loop's CM), so the sinks' drain-voltage tail is in the curve.

| figure | tt | slow_cold | fast_hot | cold_fast_passives |
|---|---|---|---|---|
| n1 CM (V), closed loop | 0.305 | 0.283 | 0.322 | 0.263 |
| vcm_ref (V), bias_dc | 0.303 | 0.267 | 0.338 | 0.245 |
| sinks' lowest drain voltage (kT/q), CM - 0.12 V | 7.16 | 8.10 | 6.56 | 7.14 |
| Gm (uS) | 98.8 | 97.3 | 101.7 | 113.3 |
| largest change of Gm over v(n1) (%) | 0.13 | 0.08 | 0.58 | 0.07 |
| largest change of Gm over vid (%) | 2.5 | 2.0 | 3.1 | 3.2 |
| PMOS pair's lowest source-drain voltage (V) | 0.19 | 0.27 | 0.11 | 0.29 |
| output conductance per side (uS) | 26.6 | 28.7 | 25.7 | 30.2 |
| closed-loop gain, 1 MHz (dB) | 6.54 | 6.23 | 6.82 | 7.40 |
| closed-loop HD3, 200 mVppd (dBc) | -54.5 | -58.3 | -47.1 | -54.9 |
| HD3 along the closed loop's trajectory, held copy (dBc) | -50.7 | -54.7 | -43.0 | -51.3 |

Reading: with the n-node CM on its temperature-rising reference the sinks
keep 7 kT/q at tt, slow_cold and the cold corner with fast passives (second
review, R2.1). At fast_hot they do not: the CMFB leaves the CM 15 mV under
vcm_ref (the fixed sinks' mirror gains there, notes/gm-cmfb-centering.md), and
the PMOS pair's drain reaches within 0.11 V of its source at the top of the
swing, so the block's HD3 is -47 dBc there. The specification's hd3 row is the
model's (not built); this is the transistors' block figure, and fast_hot's
stands open in signoff/pending with the whole filter's.
