# Rejection 0.4 dB over its limit: the loss on n1 over-damped the pair

Symptom: tone30 gave 40.4 dB of 30 MHz rejection at cold_fast_passives in the
CI sign-off run (`signoff run signoff/bierot.toml`, schematic), against the
specification's 40 dB, with C1 drawn at 2.35 pF (2.7 pF with its node).

Cause: the transconductor's output conductance, about 27 uS a side, loads n1.
Raising C1 to hold the corner lowered the complex pair's Q further, so the
response rolled off late and the rejection fell.

Fix: C1:C2:C3 re-centred by ratio with that loss counted, in counts of the one
7.7 um cap_cmim unit (about 90 fF) that the core is drawn from. A z-domain
calculation (charge balance per period, six rotating capacitors, three periods
of loop delay, the loss on n1 and the input pole; not part of the project)
gave the starting point, and the whole filter then set the counts. Every run
below is `signoff sim signoff/bierot.toml step tone30 --corner CORNER
--samples 0` (schematic, estimated wire loads in place).

| Cr, C1, C2, C3 (units) | corner | f-3dB (MHz) | peaking (dB) | rejection (dB) | gain (dB) |
|---|---|---|---|---|---|
| 2, 15, 9, 8, first follower and bias | tt | 5.067 | 0.176 | 45.23 | 6.74 |
| | cold_fast_passives | 5.096 | 0.100 | 43.53 | 8.10 |
| 2, 15, 9, 8 | tt | 5.036 | 0.180 | 45.34 | 6.78 |
| | slow_cold | 5.042 | 0.178 | 45.92 | 5.85 |
| | fast_hot | 5.031 | 0.162 | 44.71 | 7.73 |
| | cold_fast_passives | 5.056 | 0.101 | 43.64 | 8.15 |
| 2, 16, 9, 8 (drawn) | tt | 4.950 | 0.171 | 45.75 | 6.76 |
| | slow_cold | 4.956 | 0.170 | 46.33 | 5.84 |
| | fast_hot | 4.947 | 0.154 | 45.11 | 7.72 |
| | cold_fast_passives | 4.977 | 0.097 | 44.02 | 8.14 |

The 15-unit rows without a note ran with the current follower (its n3 load
46 fF against 24 fF before) and the bias cell with R0 at 212 um, whose
vcm_ref was 2 mV above the drawn one's; the drawn rows ran on this tree as it
stands. 16 units with R0 at 212 um gave the same figures within 0.001 MHz,
0.002 dB of peaking and 0.02 dB of rejection at every corner. The estimated
wire loads of the core (XCW_ lines), which the change to unit capacitors had
dropped, are back in place in every run here.

16 units on C1 are drawn. They keep 1 dB above the 43 dB aimed at on the
schematic and put f-3dB 0.05 MHz above the 4.9 MHz aimed at. Extraction will
add wiring to each rotating capacitor, which raises f-3dB and lowers the
rejection (the riding parasitic does not scale with the units), so the
schematic is left low in f-3dB and high in rejection. 15 units gave f-3dB nearer the middle of the
aim with 0.6 dB less rejection at cold_fast_passives.

Output conductance: the transistors do not vary it alone, so this rests on the
z-domain calculation, which reads 0.07 to 0.10 MHz higher in f-3dB and 0.8 to
1.1 dB lower in rejection than the transistors at tt and cold_fast_passives.
With 16 units it gives, over 20 to 35 uS and an input pole of 21 to 30 MHz,
4.98 to 5.09 MHz, 0.07 to 0.35 dB of peaking and 43.2 to 46.3 dB. Offset by
those differences, the lowest f-3dB (35 uS, 21 MHz pole) comes to about
4.9 MHz.

Superseded: once the transconductor's sinks were cascoded (6.5-7.7 uS a
side) and the core drawn, the counts became 24/5/5 (notes/core-ratios-extracted.md);
the 16/9/8 split above is no longer drawn.
