# Passband gain 3 dB short: the sinks load n1

Symptom: benches/blocks/gm_dr1.sp closed loop (2.5 pF per side, 31.25 kOhm
across) gave gain_db = 2.77 at tt with Gm = 64.1 uS, against 6.0 dB for
Gm x Req = 2.

Cause: each side's output conductance at n1 is 27 uS (gout_us, same bench),
against 64 uS per side for Req. Most of it is the weak-inversion sinks' drain
dependence (DIBL; about 18 uS each at 27.5 uA, l=2u); the trim device, the
pair and the sense resistors add the rest. Longer sinks barely help (l=3u:
-15 %), and a cascode has no room below the 7 kT/q lowest excursion.

Fix: not made in the block. The block keeps Gm = 64 uS as specified; what
loads n1 is printed (gout_us) for the filter's plan: either Gm raised to
about 2/(Req || 1/gout) or the loss counted in the n1 node's design.
