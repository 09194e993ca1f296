# Passband gain 3 dB short: the sinks load n1

Symptom: benches/blocks/gm_dr1.sp closed loop (2.5 pF per side, 31.25 kOhm
across) gave gain_db = 2.77 at tt with Gm = 64.1 uS, against 6.0 dB for
Gm x Req = 2.

Cause: each side's output conductance at n1 is 27 uS (gout_us, same bench),
against 64 uS per side for Req. Most of it is the weak-inversion sinks' drain
dependence (DIBL; about 18 uS each at 27.5 uA, l=2u); the trim device, the
pair and the sense resistors add the rest. Longer sinks barely help (l=3u:
-15 %), and a cascode has no room below the 7 kT/q lowest excursion.

Fix: Gm raised to about 2/(Req || 1/gout): degeneration RS 11.2 -> 6.4 kOhm
(circuits/gm.spice). Run `signoff sim signoff/bierot.toml gm_dr1 --corner tt
--samples 0` (schematic): Gm 98.8 uS, gout 26.6 uS, closed-loop gain 6.54 dB,
HD3 -54.5 dBc at 200 mVppd, 1 MHz (notes/gm-dr1-record.md). The loss still ties the passband gain to
the sinks' output conductance, which is printed for the filter's plan.
