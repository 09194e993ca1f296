# Power-down current: the PMOS mirror lines decay for microseconds

Symptom: benches/pd_current.sp read idd_pd_ua = 11.6 uA at tt (14.6 at
fast_hot) on commit 0d2461b, against 8.7 uA before the fold; with this change's
larger transconductor (tails and sources at l=4u, 10 uA boosters, wider sinks)
it read 29.3, 24.5, 34.6, 24.4 and 33.1 uA at tt, slow_cold, fast_hot,
cold_fast_passives and fast_hot_low_supply
(`signoff sim signoff/bierot.toml pd_current --corner ... --samples 0`).

Cause: pd cuts the bias cell's mirrors, but the gate lines they fed, ib_gm in the
transconductor and ib_fol in the follower, were left to their PMOS diodes. A
diode's current falls as its line rises toward vdd, so the line, loaded by the
gate of every PMOS mirror on it, charges ever more slowly, and the mirrors keep a
fraction of their current long after pd. The bench averages over 400-600 ns after
pd. The run folder's deck of commit 0d2461b, with each vdd-side PMOS device's
current averaged over that window (ngspice, tt), puts 4.36 uA in the
transconductor (tails 1.92, sources 0.88, CMFB tail 0.51, sink reference 0.26,
its diode 0.25, cascode biases and boosters the rest) and 1.91 uA in the
follower's mirror; the remaining 5.3 uA is outside the PMOS mirrors (the digital
cells and switch drivers, which the bench leaves running into pd). The 2.9 uA
that the fold added are the transconductor's new mirrors on ib_gm (its PMOS
sources, boosters and sink reference, and a quarter more tail), at every corner,
most at the hot ones. The gate area on ib_gm grew again with this change (about
1700 um^2 of tails and sources at l=4u), hence 29 uA.

Fix (circuits/bias.spice): two PMOS switches, gate pdb, pull ib_gm and ib_fol to
vdd in pd, as XMSWP already pulls the cell's own line pg. w=1u l=0.5u: in
operation they leak a few nA. pd_current now reads 5.9, 5.2, 7.5, 5.1 and
6.1 uA at the five corners; the same window puts 0.21 uA in all the analog
blocks' vdd-side PMOS devices, 0.18 uA of it the pcas diode XMUB, whose line
decays with sref. bias_dc is unchanged apart from icell_pd_ua (0.002 uA at tt,
0.05 uA at fast_hot).

Landed. The pd_current figures above were run on the boosters' first sizes
(80u/1u inputs). On the final sizes with the start-up followers, `signoff sim
signoff/bierot.toml pd_current --corner
tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0`
(schematic blocks, core extracted, commit 905a8f7) reads idd_pd_ua 5.94,
5.21, 7.58, 5.14 and 6.16 uA, and the running current 358.5 uA at tt.
