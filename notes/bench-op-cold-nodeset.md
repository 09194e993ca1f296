# cmfb and noise benches: no operating point at slow_cold

Symptom: the first whole sign-off run (`signoff run signoff/bierot.toml`,
schematic) gave no cmfb_stability or noise figure at slow_cold and
cold_fast_passives: gmin stepping, source stepping and the transient op all
failed, every node NaN, "trouble with node rst_n".

Cause: the operating point's search itself, from the default all-zero start,
with the sequencer's flip-flops and the phases' cross-coupled NOR ring both
present (removing either let it converge; the sequencer alone converged).
The reset state is unique (s0 and p0 high, the rest low), but the search
does not reach it from zero at ss, -40 C.

Fix: .nodeset of the reset state on s, en, p and pb in benches/cmfb.sp and
benches/noise.sp. The deck's assertion that exactly one phase is closed
(design review DR7) still checks what the search lands on. Then:
`signoff sim signoff/bierot.toml cmfb --corner slow_cold --samples 0`
gave phases_closed = 1, pm_deg = 82.9; noise gave 69.5 uV rms.

Second failure, after reltol went to 1e-4 for the transients
(notes/sim-speed.md): the clean-clone CI run lost cmfb_stability and the
noise estimate at three corners out of four, the operating point's search
failing again. Run alone at tt with reltol 1e-4, the search's transient
fallback "succeeded" once with cmo and cmi 82 mV apart and n1 at 1.08 V: a
point that is no DC solution of the deck, on which the .ac would have read a
phase margin. Fix: both decks set `option reltol=1e-3` for their operating
point and small-signal analyses, and now refuse a point that is not a DC
solution: cmfb.sp unless cmo = cmi within 1 mV, noise.sp unless the n1 CM is
within 50 mV of vcm_ref. `signoff sim signoff/bierot.toml cmfb --corner
tt,slow_cold,fast_hot,cold_fast_passives --samples 0`: pm_deg 77.2, 82.9,
73.3, 77.0, loop_dc_mv = 0 at each.
