# Whole-filter transients too slow at reltol = 1e-4

Symptom: the core, phases, synthesised sequencer and follower, with an ideal
transconductor standing in (a scratch deck, not a product file), took 334 s
of CPU for 1.2 us at tt with `method=gear reltol=1e-4`: at that rate the
sign-off's 55 or so transient runs (30 offset samples, 10 peaking samples,
three corners of step, tone30 and function) would take over an hour on 8 cores.

Cause: about 250 PSP transistors switching at 160 MHz; the tolerance, not the
largest step, set the number of time points.

Fix: `reltol=1e-3` (signoff/bierot.toml, [spice] options): 150 s for the same
run, with the same figures from benches/step_post.py to four digits
(f-3dB 5.039 MHz, peaking 0.176 dB, DC gain 5.779 dB in both). A largest step
of 0.5 ns instead of 0.25 ns saved a further 4% only, so the decks keep 0.25 ns.
