# Passband gain 3 dB short: the sinks load n1

Symptom: benches/blocks/gm_dr1.sp closed loop (2.5 pF per side, 31.25 kOhm
across) gave gain_db = 2.77 at tt with Gm = 64.1 uS, against 6.0 dB for
Gm x Req = 2.

Cause: each side's output conductance at n1 was 27 uS (gout_us, same bench),
against 64 uS per side for Req. Most of it was the weak-inversion sinks' drain
dependence (about 18 uS each at 27.5 uA, l=2u); the trim device, the pair and
the sense resistors added the rest. Longer sinks barely help (l=3u: -15 %).

First fix: Gm raised to about 2/(Req || 1/gout), degeneration RS 11.2 -> 6.4
kOhm: Gm 98.8 uS, gout 26.6 uS, closed-loop gain 6.54 dB at tt. That loss cost
linearity: the pair's HD3 grows as (Gm/I)^3, and at 30 uA a tail 99 uS left
the block near -54 dBc at tt.

Fix now: a cascode on each side's sinks (circuits/gm.spice). In weak inversion
the bottom devices need only ~3 kT/q and the cascode ~4 kT/q, which the
lowest node excursion of 7 kT/q allows. `signoff sim signoff/bierot.toml gm_dr1 --corner tt,slow_cold,fast_hot,cold_fast_passives --samples 0`
(schematic): gout 6.5, 6.7, 7.2 and 7.7 uS a side, Gm 68.7-78.0 uS with
RS = 6.9 kOhm for a closed-loop gain of 5.5-6.5 dB.

Note that this leaves the 20-35 uS a side for which C1:C2:C3 is being
re-centred. With the capacitors of circuits/core.spice as they stand, the
whole filter's function bench gives the passband gains recorded in
notes/gm-fast-hot-headroom.md; the step and tone30 benches were not re-run.
