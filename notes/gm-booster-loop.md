# Cascode boosters: 9 to 19 degrees of margin, the transfer peaking 6 to 13 dB

Not landed: the sizes and benches named below were run on a working copy of the
transconductor that is not in circuits/ yet; the circuits hold the sizes of
commit 0d2461b, and signoff/pending lists the work.

Symptom: benches/blocks/gm_boost.sp (the held copy, each booster's loop broken at
its output by two injections) read, on the boosters of commit 0d2461b (40u/2u
inputs, 4u/4u loads, 5 uA, no compensation), phase margins of 12.7, 8.7, 18.5,
8.5 and 19.4 degrees at tt, slow_cold, fast_hot, cold_fast_passives and
fast_hot_low_supply, gain margins of 1.3 to 4.1 dB, a loop gain of only 28-30 dB
at 1 kHz, crossing at 35-51 MHz, and the fold-to-n1 current transfer peaking by
7.8, 12.6, 5.8, 12.6 and 5.5 dB (at 38-60 MHz). The review's AC check had read
14, 20 and 21 degrees at tt, fast_hot and fast_hot_low_supply.

Cause: the fold node's pole and the input pair. The input devices' gate (80 um^2,
about 0.4 pF) sits on the fold node beside the sinks' drain capacitance, which is
large because the sinks sit at their knee (0.1 V of drain voltage against a
saturation voltage of 0.13 V: 230-360 fF of cgd and 2.1 uS/uA of output
conductance). On a bench of the booster alone (its input driven, 60 fF on its
output), the 40u/2u pair with 4u/8u loads lagged 41 degrees beyond its dominant
pole at 30 MHz, 10u/1u with 2u/2u loads 6 degrees: the long input device's charge
feeds through to its drain below its own fT (about 22 MHz at 2.5 uA). A slow
mirror alone (4u/8u loads) helped only by lowering the crossing; smaller loads
alone (2u/2u) made it worse (7.6 degrees at tt), the crossing rising to 53 MHz.

What did not do: a plain capacitor at the output brings the margin up only as the
crossing falls, and with it the loop gain at 1 and 3 MHz that holds the fold node
against the cascode's own distortion. 300 fF on the old booster read 53-58
degrees but gm_dr1's HD3 -59.6 dBc at cold_fast_passives; with an ideal booster
(a gain of 300, no delay) gm_dr1 reads -67 dBc at the three worst corners, so
the booster's speed, not the fold's DC level, sets HD3 there. Small inputs and
loads (10u/1u, 2u/2u, the review's figure of 49-52 degrees) cost the offset: the
sinks' output conductance turns a booster's offset into current at n1, and those
sizes would have added about 3 mV^2 of input offset variance
(notes/gm-trim-offset.md). Raising the booster's DC gain by 8 dB (a negative
resistance at its output, as an experiment) improved every corner but
cold_fast_passives, where the closed-loop HD3 fell by 0.9 dB.

Fix (circuits/gm.spice, commit of this note): a booster of 10 uA (4 units), an
80u/1u input pair (same area as before, four times the fT at twice the current),
6u/6u NMOS loads (their mirror pole near 10 MHz, well below the crossing), and a
lag-lead network at the output, 310 fF of cmim in series with 14 kOhm of rppd, so
that the crossing sits at 19-31 MHz and the resistor's zero returns the phase the
fold node takes. The ncas diode at 2.6 um (was 2.5) puts the fold nodes at
3.6-3.9 kT/q.
`signoff sim signoff/bierot.toml gm_dr1 gm_cmfb gm_boost --corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0`
and benches/crossings.toml at hot_slow_passives (schematic): see the tables in
notes/gm-trim-offset.md, which carry the whole change.

The search: about 60 variants on the five corners, each through gm_boost and
gm_dr1 (the run folders' decks, ngspice, schematic). The rows that bound it were
booster_margin (60 degrees), fold_transfer_peaking (0.3 dB, worst always at
cold_fast_passives, where the loop crosses highest) and gm_hd3 (-62 dBc, worst at
cold_fast_passives or fast_hot_low_supply, where it crosses lowest): the
crossing moves by 1.6 over the corners with the weak-inversion input pair's gm,
so the margin is spent at the cold corners and the HD3 at the hot ones.

Noise: the estimate fell, 136.7 uV rms at tt against 148.8 (benches/noise.sp),
since the boosters carry twice the current; no trade to record there.
