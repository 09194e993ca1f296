# Degeneration fault: the model bench stopped instead of missing

Symptom: in the first clean-clone CI run with the folded transconductor (commit
9e68737), the planted fault tests/faults/gm_degeneration_tenth.patch failed
its check: "no item of spec:hd3 went from pass to fail". At slow_cold the
model bench exited with "switch node voltage reached -0.224 .. +0.3016 V,
outside the table's -0.3 .. +0.3 V", so the hd3 row had no value there
rather than a miss. At tt and fast_hot the model read -17.2 and -18.3 dBc
under the fault.

Cause: with the degeneration a tenth of its length, Gm rises about fivefold
and the nodes swing past the range over which the model bench tabulates the
switches. A row with an error is not a row that misses.

Fix: the fault is judged by gm_hd3, the transconductor's own HD3 on gm_dr1,
which runs at every corner under the fault: -16.0 to -18.1 dBc against at
most -62 (`signoff sim signoff/bierot.toml gm_dr1 --corner
tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0`
on a patched copy). The second CI run (af5e703) passed all four fault items.
