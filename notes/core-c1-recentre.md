# f-3dB 0.4 MHz above the design point at tt

Symptom: `signoff sim signoff/bierot.toml step --corner tt --samples 0`
(schematic, whole filter) gave f3db 5.45 MHz and 0.02 dB of peaking with the
design point's C1 = 2.35 pF (drawn 36.5 um square), against 5.07 MHz and
0.21 dB in the architecture's frequency plan; tone30 gave 41.0 dB of
rejection, 1 dB over its limit.

Cause: the frequency plan has no loss on n1. The transconductor's output
conductance, ~27 uS a side (benches/blocks/gm_dr1.sp, gout_us), is 0.85 of
1/Req there; it damps the first pole and moves the corner up.

Fix: C1 re-centred by ratio (design review DR3), only C1: drawn 39.6 um square
(2.7 pF with its node's ~0.35 pF). The same step bench at tt: 5.03 MHz,
peaking 0.0005 dB; with a 42 um square it gave 4.72 MHz. C2, C3 and Cr are
unchanged.

Later: with the unit-capacitor core and the loss counted in the z-domain
equations, C1 came down to 16 units (about 1.8 pF effective) and C2, C3 went
up (notes/core-ratios-loss-on-n1.md); on the drawn core with the cascoded sinks it is 24 units
(notes/core-ratios-extracted.md).
