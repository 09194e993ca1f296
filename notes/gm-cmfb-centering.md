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

Fix now (circuits/gm.spice): 70 % of each side's current is a fixed mirror
(PMOS copy of ib into the diode MSD, sinks 1.8 x MSD, fingers chosen at tt
with the sinks at the n nodes' 0.30 V), and the trim pair carries the other
30 % at balance, 1.8 x MCL2, so the loop can move it over 0..60 % of a tail:
wide enough for mirror errors of this size at every corner. Run
`signoff sim signoff/bierot.toml gm_cmfb --corner tt --samples 0`
(schematic): n1 CM 0.3035 V against vcm_ref 0.3033 V, loop gain 12.2 dB at
DC, unity gain 3.8 MHz, phase margin 90 degrees. The loop's DC gain is low
(the sinks' output conductance loads the CM node as well); the corners'
residual CM error is what the corner runs will show.
