# A rotation slip that LVS cannot see

Symptom: the first planted layout fault, NODES[(k - c) % 6] in place of
NODES[(c + k) % 6] in the switch matrix's tile loop, passed LVS in
`signoff run signoff/core.toml --only drc,lvs,faults`: "no item of
lvs:bierot_core went from pass to fail", netgen reporting "Circuits match
uniquely".

Cause: the rotating capacitors' nets r0..r5 are inner nets with equal
capacitors. Renaming rc as r(-c mod 6) turns the slipped matrix back into the
schematic's, so the two netlists are the same circuit, and so is the filter.
Any slip that shifts or reverses the rotation in this loop is such a
renaming.

Fix: the planted fault is a slip that changes the circuit: the NMOS gate's
Via1 on the inverted phase line (tests/faults/layout_gate_on_pb.patch).
The same command reports it caught by lvs:bierot_core ("port p0 lacks 6
sg13_lv_nmos gate", and so on).
