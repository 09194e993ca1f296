# CMFB phase margin read with the loop's output unloaded

Symptom: benches/cmfb.sp printed pm_deg = 73.3 at fast_hot and 77.2 at tt
(CI sign-off run, schematic), while a break that keeps the loop's load gave
about 61 and 68 degrees for the same circuit.

Cause: the bench broke the loop with a large inductor from cmo to cmi and
drove cmi through a large capacitor. At AC, cmo then no longer carried the trim
pair's gates (about 1.3 pF in that sizing), which with the amplifier's diode
MCL2 make the loop's second pole. The bench measured a loop with that pole
moved up. gm_cmfb.sp broke the loop the same way.

Fix: both benches break the loop with two injections at the same point, a
voltage source in series (Vlgv) and a current source into cmo (Ilgi), and
combine the two runs as Middlebrook's double injection does
(benches/loopgain.ctl). cmfb.sp keeps its operating-point guards. Exactly one
phase must be closed, and a large inductor with a 1 F capacitor across it
(LDC, CDC) closes the loop at DC and shorts it at AC, so a pseudo-transient
left by a failed search still shows up as cmo differing from cmi.

The script is tested in tests/test_loopgain.py on a loop of known gain
(tests/cases/loopgain/known_loop.sp, two transconductors around a break whose
load draws current). T matches the closed form within 1e-4 at every point, and
fu and pm within 0.5 % and 0.3 degrees at two loop gains. On that loop the
voltage injection alone reads 16 dB more DC gain. Swapped sides, a missing
current source, positive feedback and a loop below unity gain each stop the
deck with an error and no figure.

Check on the circuit that showed the symptom (the transconductor as it was
before the sizing in notes/gm-fast-hot-headroom.md, whole filter at tt,
schematic, the run folder's deck from
`signoff sim signoff/bierot.toml cmfb --corner tt --samples 0` with that
netlist swapped in): the inductor break gives 79.8 degrees and the two
injections 67.8 degrees.

With the sizing now in circuits/gm.spice, the two injections give, on the
schematic (`signoff sim signoff/bierot.toml gm_dr1 gm_cmfb cmfb --corner tt,slow_cold,fast_hot,cold_fast_passives --samples 0`):

| figure | tt | slow_cold | fast_hot | cold_fast_passives |
|---|---|---|---|---|
| cmfb pm_deg | 62.2 | 65.1 | 61.8 | 62.0 |
| cmfb fu_mhz | 3.91 | 3.44 | 4.30 | 4.25 |
| cmfb t_dc_db | 24.9 | 23.2 | 25.5 | 22.9 |
| gm_cmfb pm_deg | 65.3 | 66.6 | 67.1 | 66.3 |
| gm_cmfb fu_mhz | 2.99 | 2.77 | 3.05 | 3.10 |
