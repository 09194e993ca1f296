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

Fix: the sinks mirror the amplifier's output diode MCL2 directly (10:1, the
trim pair 1:1), their gates reached from cmi through a 500 kOhm rhigh (slow
path); the sizes are set so that the amplifier balances at tt. gm_dr1 after
the change: n1 CM -1.7 mV from vcm_ref at tt, +6 mV at slow_cold, -14 mV at
fast_hot (the diode MCL2 sits at only 84 mV there, below 3 kT/q): still open,
see the report.
