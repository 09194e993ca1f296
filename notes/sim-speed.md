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

Reverted at the cold corners: with reltol = 1e-3 the first whole sign-off
run lost step, tone30 and function at slow_cold and cold_fast_passives to
"timestep too small" in the sequencer's flip-flops (benches/blocks/seq_tran.sp
alone stopped the same way at 0.24 us at slow_cold). With
`method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5` seq_tran passed at
slow_cold and step at cold_fast_passives gave 5.18 MHz; offset sample 26
gave -1.04131 mV against -1.04132 mV at 1e-3. The whole run takes about twice
as long; it stays within the 2.5 us a deck may simulate.

Tolerance by temperature (the whole-filter transient decks step, tone30,
function and offset): reltol 1e-3 above 0 C, the sign-off's 1e-4 at -40 C.
Runs, schematic, capacitors as 15/9/8 units: `signoff sim` step at tt and
fast_hot with every run at 1e-3 (a copy of the configuration with that
option) gave 4.9891 and 4.9934 MHz, peaking 0.1614 and 0.1420 dB, in about
2.5 min of wall time each; at 1e-4 the same decks gave 4.9881 and
4.9888 MHz, peaking 0.1611 and 0.1413 dB, in 5.3 min each. seq_tran at
1e-3 still stops at slow_cold ("timestep too small" at 0.242 us, node
rst_n) and passes at cold_fast_passives, so the cold corners keep 1e-4.

27 C back to 1e-4: at reltol 1e-3 the sign-off run on the drawn core lost
step sample 2 and offset sample 5 at tt to "timestep too small" at rst_n
(notes/sim-timestep-rst-n.md), so the decks loosen reltol only above 50 C,
at fast_hot, where the sign-off run and the integration run both passed at
1e-3. The 40 mismatch samples at tt run at 1e-4 again.
