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
