# Offset samples stopped: "timestep too small" at rst_n

Symptom: `signoff sim signoff/bierot.toml offset --corner tt` (30 mismatch
samples, schematic): samples 26 and 28 stopped at 0.48 us and later with
"Timestep too small ... trouble with node rst_n", so the offset_sigma row was
not measured. Rerun alone, sample 26 stopped at the same time point; with
10 fF more on rst_n it stopped at 0.35 us instead, and gmin = 1e-10 or
maxord = 2 did not help.

Cause: rst_n is held at vdd through the deck's 1 kOhm with only pA flowing
into the flip-flops' reset pins; at reltol = 1e-3 the default current
tolerance abstol = 1 pA on that near-idle node is what Newton could not meet
on some mismatch draws.

Fix: [spice] options in signoff/bierot.toml, `abstol=1e-10 vntol=1e-5`
beside `method=gear reltol=1e-3` (reltol is 1e-4 now, notes/sim-speed.md): sample 26 then finished, offset
-1.041 mV, the same figure to 0.2 uV as a run that passed with 5 fF of
wiring added at the top instead. 100 pA and 10 uV are far below what the
benches measure (mV at the outputs).

Again with reltol 1e-3 above 0 C (notes/sim-speed.md): in the sign-off run on
the drawn core, peaking_mismatch sample 2 (step, tt) stopped at 1.085 us with
"Timestep too small ... trouble with node rst_n"; the other 9 step samples
and all 30 offset samples finished. Its generated deck, run by plain ngspice,
finished at reltol 1e-4 and also at 1e-3 with 1 pF from rst_n to ground (the
pin's capacitance, which the bench lacked): f-3dB 4.989 MHz, peaking
0.208 dB, against 4.983 MHz and 0.204 dB for sample 1. With that 1 pF in
benches/common.spice, `signoff sim signoff/bierot.toml step offset --corner
tt` then stopped step sample 1 the same way: the stall moves from sample to
sample, so the capacitor was taken out again, and tt went back to reltol
1e-4 with the cold corners; only 85 C keeps 1e-3 (notes/sim-speed.md). The
sign-off run had also lost offset sample 5 at 1e-3 (0.904 us, rst_n).
