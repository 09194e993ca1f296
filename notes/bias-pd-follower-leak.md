# Bias cell drew 18 uA powered down

Symptom: benches/blocks/bias_dc.sp with pd high gave 18.5 uA into the cell's
vdd pin at tt.

Cause: pd pulled vcm_ref to vss while the second PTAT follower's gate (g2)
floated at 0.17 V: a w/l=96 NMOS with 0.17 V on its gate and its drain on vdd.
With both gates pulled to vss instead, the two followers still leaked ~0.1 uA
at Vgs = 0 (low-threshold lv NMOS, 27 C).

Fix: NMOS switches pull g1, g2 and vcm_ref to vss in pd, and a PMOS header
(gate pd) opens the followers' drains. Same bench: 0.004 uA at tt, 0.12 uA at
fast_hot (the reference's own 10 uA is dumped to vss through MSWR, printed
apart as iref_pd_ua).
