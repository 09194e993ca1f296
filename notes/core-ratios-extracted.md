# Ratios re-centred on the drawn core, for the cascoded transconductor

Symptom: the counts 16/9/8 (C1/C2/C3 units, notes/core-ratios-loss-on-n1.md)
were chosen for ~27 uS of output conductance on n1. The cascoded sinks
(circuits/gm.spice) leave 6.5-7.7 uS a side (gm_dr1, gout_us), and the drawn
core adds 158-196 fF to each history node (C1 includes the transconductor's
189 fF, cout_ff) and 35 fF to each rotating capacitor. A z-domain calculation
of 16/9/8 with 7 uS gave a ringing pair whose 30 MHz tone had not settled in
the tone30 window.

Cause: with little loss on n1 the complex pair's damping comes from the
ratios alone; the old split relied on the loss.

Fix: a z-domain calculation (charge balance per period, six rotating
capacitors, 7 uS on n1, 25 MHz input pole; figures read by the project's own
step and tone30 post code; not a project file) scanned C1 2100-2650 fF,
C2 and C3 450-700 fF with Cr 200 fF. Best with peaking under 0.3 dB: C1
2360, C2 565, C3 571 fF, giving 5.00 MHz, 0.23 dB, 44.1 dB (43.1 dB with a
31 MHz pole, 45.1 dB with 21 MHz). Scaled to the extracted Cr (215.5 fF) and
less the extracted node parasitics, that is 24/5/5 units. One unit more on
C2 or C3 gives about 0.28 dB of peaking; one fewer costs about 1.1 dB of
rejection.

Core alone, `signoff sim signoff/core.toml core --corner
tt,slow_cold,fast_hot,cold_fast_passives` (extracted; the n1 nodes driven
through 6.49 uS and 189 fF): C1 2564, C2 578, C3 623 fF and Cr 215.5-216.3 fF
at tt, f-3dB 5.09-5.12 MHz and peaking 0.26 dB over the corners. With
`--schematic` at tt the same bench gives C1 2371, C2 469, C3 513 fF, Cr
198.6 fF and 5.28 MHz: the drawn core's wiring adds 193, 109 and 110 fF to
the history nodes and 17 fF to each rotating capacitor, and moves the core's
corner from 5.28 to 5.11 MHz (-3.2 %).

Whole filter, extracted core, `signoff sim signoff/bierot.toml step tone30
function --corner tt,slow_cold,fast_hot,cold_fast_passives --samples 0`:
f-3dB 4.99, 5.00, 5.01, 5.07 MHz; peaking 0.20, 0.19, 0.20, 0.22 dB;
rejection 44.29 dB at tt and 43.80 dB at fast_hot (the other corners in the
sign-off run, README); passband gain 5.1, 4.5, 5.7, 6.7 dB.
