# Model bench: tables too narrow for a faulted transconductor

Symptom: with tests/faults/gm_degeneration_tenth.patch applied to a copy,
`signoff sim signoff/bierot.toml model --corner tt,fast_hot --samples 0`
stopped with model.curves.TableRangeError ("switch node voltage reached
-0.1615 .. +0.1615 V, outside the table's -0.16 .. +0.16 V"), so the hd3
row had no value. A crash is no catch for a planted fault.

Cause: the block sweeps covered the nodes' budgeted range with a little to
spare (switch +-0.16 V, node difference +-0.36 V, follower +-0.2 V). The
faulted transconductor has Gm 126 uS, and the nodes swing past that.

Fix: benches/model/ron.sp sweeps +-0.3 V, op.sp the node difference
+-0.8 V and follower.sp +-0.4 V. The same command then gives HD3 -39.4 dBc
at tt and -36.2 dBc at fast_hot on the faulted copy, and the hd3 row fails
as it must. The intact circuit's figures moved by under 0.03 dB.
