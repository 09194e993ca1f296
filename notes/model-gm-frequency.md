# Model read 1.4 to 4 dB too much 30 MHz rejection

Symptom: with the transconductor as its DC curves behind a single input pole,
the model read 44.7, 45.6, 44.0, 43.8 and 44.0 dB of 30 MHz rejection at tt,
slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply, where the
transistors' tone30 reads 42.7, 44.2, 41.0, 42.2 and 41.0 dB.

Cause: the current into n1 is not flat behind the input pole. The cascode
boosters lift the fold-to-n1 transfer above 20 MHz (design review R6.2), so at
30 MHz the transconductor gives 1.5 to 4 dB more current than the pole alone.

Fix: benches/model/op.sp runs an AC sweep (10 kHz to 2 GHz) of the
transconductor with n1 held at its operating point, CMFB closed as in the
table, from the input source (100 ohm a side) to the current into the held
nodes. The model's linear response takes that Gm(f), normalised to its
10 kHz point and scaled by the DC table's Gm, in place of the pole; the input
pole stays in the large-signal solution, where 1 MHz and its harmonics see
none of the difference. Figures of the held copy (model bench, schematic
transconductor), from the runs below:

| corner | input pole (MHz) | Gm at 30 MHz (dB) | Gm's peak (dB, at MHz) |
|---|---|---|---|
| tt | 23.8 | -1.56 | +4.1 at 50 |
| slow_cold | 20.4 | -3.30 | +8.5 at 60 |
| fast_hot | 28.2 | +0.70 | +3.1 at 40 |
| cold_fast_passives | 28.9 | -1.48 | +10.8 at 60 |
| fast_hot_low_supply | 28.0 | +0.70 | +2.7 at 40 |

The tone30 bench now runs the whole filter and the model at the same corner
(`signoff sim signoff/bierot.toml tone30 --corner
tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0 -j 1
--out build/model/tone30_paired`, schematic blocks with the core extracted,
and the model from the same corner's block simulations):

| corner | transistors (dB) | model (dB) | gap (dB) | model with the pole alone (dB) |
|---|---|---|---|---|
| tt | 42.72 | 42.16 | 0.55 | 44.74 |
| slow_cold | 44.19 | 43.86 | 0.33 | 45.57 |
| fast_hot | 40.96 | 39.98 | 0.98 | 43.96 |
| cold_fast_passives | 42.21 | 42.09 | 0.12 | 43.80 |
| fast_hot_low_supply | 40.96 | 39.98 | 0.98 | 43.99 |

The last column is the same parameter file with the measured Gm(f) left out.
The model's f-3dB moves up by 0.3 to 0.6 % (4.886 to 4.905 MHz at tt), and its
peaking by at most 0.014 dB. The gaps at fast_hot and fast_hot_low_supply hold the
row rejection_agreement (at most 1 dB) with 0.02 dB to spare, the model now being
the pessimistic one. One difference between the two was not checked: n1 is
held for the AC sweep, where the filter loads it with C1.
