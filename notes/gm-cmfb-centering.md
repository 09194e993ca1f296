# n1 common mode off vcm_ref

Symptom: benches/blocks/gm_dr1.sp, closed loop at tt: n1 common mode 0.231 V
(then 0.261 V) against vcm_ref = 0.303 V; the CMFB trim pair nearly off. With
the sinks fed from a fixed mirror of ib and a 10 % trim pair, the amplifier
had run out of range. Later, with half the current in the trim pair, the CM
sat 15 mV under vcm_ref at fast_hot and 16-18 mV over it at the cold corners.

Cause: the mirror ratios that set sink current against tail current moved by
5-15 % over the corners, from the kit's lv devices' drain-voltage dependence.
The reference diodes sit at their own Vgs (0.10-0.28 V over the corners) while
the sinks sit at the n nodes' level (0.26-0.34 V), and a diode-loaded CMFB
amplifier returns only ~0.5 of its input, so each uA of imbalance costs tens of
mV. A second version (sink reference current mirrored from cmi through an
NMOS, a PMOS diode and back) centred tt but put fast_hot 27 mV low and
slow_cold 18 mV high: its extra NMOS mirror ran at 0.7 V against 0.18 V.
Sinks mirrored from the amplifier's output diode MCL2 directly centred the
block benches but failed in the whole filter (notes/gm-cmfb-slow-path.md).

Fix now (circuits/gm.spice): every sink sits under a cascode whose gate ncas
holds the bottom devices at ~3 kT/q at every corner, and the fixed share's
reference diode is wide-swing cascoded in the same way, so the fixed share is
an accurate mirror of its 7.5 uA reference. The trim pair's reference MCL2 is
left a plain diode, and MC2 is a quarter as wide as MC1. Both are offsets on
purpose: vcm_ref is 0.245 V at cold_fast_passives, which alone would leave the
sinks 6.2 kT/q, so the n1 CM must sit above it when cold and near it when hot.
With all four diodes cascoded the CM sat 12-20 mV under vcm_ref at every
corner; with MCL2 a plain diode and the pair matched it sat 19.5 mV over it
when cold and 6 mV under at fast_hot.

`signoff sim signoff/bierot.toml gm_dr1 gm_cmfb --corner tt,slow_cold,fast_hot,cold_fast_passives --samples 0`
(schematic):

| figure | tt | slow_cold | fast_hot | cold_fast_passives |
|---|---|---|---|---|
| vcm_ref (V) | 0.3033 | 0.2671 | 0.3380 | 0.2449 |
| n1 CM (V) | 0.3191 | 0.2856 | 0.3391 | 0.2647 |
| CM less vcm_ref (mV) | 15.8 | 18.5 | 1.1 | 19.8 |
| CMFB loop gain at 10 Hz (dB) | 24.9 | 23.2 | 25.5 | 22.9 |

The windows are narrow: the sinks need the CM at least 0.2606 V at -40 C and
0.3360 V at 85 C, and a higher CM when cold costs the core and follower HD3
(notes/gm-fast-hot-headroom.md). They are narrow because vcm_ref's constant
part follows rppd, so vcm_ref is 22 mV lower at cold_fast_passives than at
slow_cold.
