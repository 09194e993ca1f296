# DR1 at block level: the transconductor against its input and v(n1)

Run: `signoff sim signoff/bierot.toml gm_dr1 gm_cmfb --corner tt,slow_cold,fast_hot,cold_fast_passives --samples 0`
on the schematic of circuits/gm.spice with the bias cell, n1 loaded with
2.5 pF per side and 31.25 kOhm across. What each figure means is in the
header of benches/blocks/gm_dr1.sp. The grid sweeps vid over +-0.1 V and the
n1 pair's difference over +-0.24 V (each node +-0.12 V about the closed loop's
CM), so the sinks' drain-voltage tail is in the curve. vcm_ref is the closed
loop's own (vcm_ref_v).

| figure | tt | slow_cold | fast_hot | cold_fast_passives |
|---|---|---|---|---|
| n1 CM (V), closed loop | 0.319 | 0.286 | 0.339 | 0.265 |
| vcm_ref (V) | 0.303 | 0.267 | 0.338 | 0.245 |
| sinks' lowest drain voltage (kT/q), CM - 0.12 V | 7.70 | 8.24 | 7.10 | 7.20 |
| cascodes' drain-source voltage there (kT/q) | 4.64 | 5.24 | 3.97 | 4.24 |
| Gm (uS) | 68.7 | 69.5 | 69.1 | 78.0 |
| largest change of Gm over v(n1) (%) | 0.09 | 0.04 | 0.33 | 0.04 |
| largest change of Gm over vid (%) | 1.24 | 1.15 | 1.36 | 1.64 |
| PMOS pair's lowest source-drain voltage (V) | 0.32 | 0.38 | 0.26 | 0.40 |
| output conductance per side (uS) | 6.5 | 6.7 | 7.2 | 7.7 |
| input pole (MHz) | 24.7 | 22.1 | 27.9 | 29.5 |
| closed-loop gain, 1 MHz (dB) | 5.51 | 5.60 | 5.47 | 6.48 |
| closed-loop HD3, 200 mVppd (dBc) | -59.5 | -61.9 | -54.3 | -58.3 |
| HD3 along the closed loop's trajectory, held copy (dBc) | -57.2 | -59.6 | -52.0 | -55.9 |
| supply current (uA) | 100.6 | 98.3 | 102.9 | 98.3 |
| CMFB loop gain at 10 Hz (dB), gm_cmfb | 24.9 | 23.2 | 25.5 | 22.9 |

Reading: the sinks keep at least 7 kT/q at every corner, the n1 CM sitting
1 to 20 mV above vcm_ref by design (circuits/gm.spice, CMFB section). The
cascodes take the sinks off n1, so the output conductance is 6.5-7.7 uS a side
and the passband gain needs only 69 uS of Gm, against 99 uS with the earlier
27 uS. fast_hot is still the worst corner for HD3, set by the pair's drain at
the top of the swing (notes/gm-fast-hot-headroom.md).
