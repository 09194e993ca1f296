# Bias mirror outputs 12 % high

Symptom: benches/blocks/bias_dc.sp at tt gave ib_gm = ib_fol = 11.23 uA for a
10 uA reference, with plain NMOS mirrors (w=20u l=4u, diode at 0.31 V, outputs
at 0.69 V).

Cause: the kit's lv NMOS keeps a large output conductance even at l=4u: a
10 uA device gained about 25 %/V of drain voltage in a sweep at tt (15 %/V at
l=8u). The 0.4 V between the diode's drain and the outputs' costs 12 %.

Fix: every output cascoded, and the reference's main device given the
outputs' drain voltage (resistor-biased wide-swing form: cascode gates at iref,
main gates at nb = iref - 10 uA x 14 kOhm rppd, main Vds ~0.17 V). Same bench:
10.08 uA at tt, 10.02 at slow_cold, 10.20 at fast_hot.

Later: that form left the reference cascode in triode at fast_hot, where the
outputs gave 10.20 uA. The main devices now run in strong inversion
(notes/bias-reference-cascode-room.md).
