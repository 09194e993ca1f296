# n1 common mode 25-45 mV off vcm_ref

Symptom: benches/blocks/gm_dr1.sp, closed loop at tt: n1 common mode 0.231 V
(then 0.261 V) against vcm_ref = 0.303 V; the CMFB trim pair nearly off. With
the sinks fed from a fixed mirror of ib and a 10 % trim pair, the amplifier
had run out of range.

Cause: the mirror ratios that set sink current against tail current moved by
5-15 % each (the kit's lv devices' drain-voltage dependence: sink feed PMOS at
1.0 V against its diode's 0.5 V, sinks at 0.3 V against their diode's 0.17 V),
far beyond what a 10 % trim can take up; and a diode-loaded CMFB amplifier
returns only ~0.5 of its input, so each uA of imbalance costs tens of mV.
A second version (sink reference current mirrored from cmi through an NMOS,
a PMOS diode and back) centred tt but put fast_hot 27 mV low and slow_cold
18 mV high: its extra NMOS mirror ran at 0.7 V against 0.18 V.

First fix: the sinks mirrored the amplifier's output diode MCL2 directly (10:1,
the trim pair 1:1), their gates reached from cmi through a 500 kOhm rhigh (slow
path). It centred the block benches but failed in the whole filter: see
notes/gm-cmfb-slow-path.md.

Second fix, first sizing: 70 % of each side's current a fixed mirror, 30 % a
trim pair: centred at tt, but gm_dr1 put the n1 CM 29 mV under vcm_ref at
fast_hot.

Fix now (circuits/gm.spice): half of each side's current is a fixed mirror
(PMOS copy of ib into the diode MSD, sinks 1.2 x MSD, fingers chosen at tt with
the sinks at the n nodes' 0.30 V), and the trim pair carries the other half at
balance, 1.5 x MCL2, which the loop can move over 0..30 uA. Over the four
corners the fixed share carries 41-50 % of a tail and the trim pair 15.6-17.5
uA (gm_cmfb operating points). `signoff sim signoff/bierot.toml gm_cmfb
--corner tt --samples 0` (schematic): n1 CM 0.3053 V against vcm_ref 0.3033 V,
loop gain 16.7 dB at DC, unity gain 5.2 MHz, phase margin 77 degrees. Still
open: at fast_hot the CM sits 15 mV under vcm_ref (notes/gm-fast-hot-headroom.md).
