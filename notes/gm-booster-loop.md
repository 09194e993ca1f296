# Cascode boosters: 9 to 19 degrees of margin, the transfer peaking 6 to 13 dB

Symptom: benches/blocks/gm_boost.sp (the held copy, each booster's loop broken at
its output by two injections) read, on the boosters of commit 0d2461b (40u/2u
inputs, 4u/4u loads, 5 uA, no compensation), phase margins of 12.7, 8.7, 18.5,
8.5 and 19.4 degrees at tt, slow_cold, fast_hot, cold_fast_passives and
fast_hot_low_supply, gain margins of 1.3 to 4.1 dB, a loop gain of only 28-30 dB
at 1 kHz, crossing at 35-51 MHz, and the fold-to-n1 current transfer peaking by
7.8, 12.6, 5.8, 12.6 and 5.5 dB (at 38-60 MHz). The review's AC check had read
14, 20 and 21 degrees at tt, fast_hot and fast_hot_low_supply.

Cause: the fold node's pole and the input pair. The input devices' gate (80 um^2,
about 0.4 pF) sits on the fold node beside the sinks' drain capacitance, which is
large because the sinks sit at their knee (0.1 V of drain voltage against a
saturation voltage of 0.13 V: 230-360 fF of cgd and 2.1 uS/uA of output
conductance). On a bench of the booster alone (its input driven, 60 fF on its
output), the 40u/2u pair with 4u/8u loads lagged 41 degrees beyond its dominant
pole at 30 MHz, 10u/1u with 2u/2u loads 6 degrees: the long input device's charge
feeds through to its drain below its own fT (about 22 MHz at 2.5 uA). A slow
mirror alone (4u/8u loads) helped only by lowering the crossing; smaller loads
alone (2u/2u) made it worse (7.6 degrees at tt), the crossing rising to 53 MHz.

What did not do: a plain capacitor at the output brings the margin up only as the
crossing falls, and with it the loop gain at 1 and 3 MHz that holds the fold node
against the cascode's own distortion. 300 fF on the old booster read 53-58
degrees but gm_dr1's HD3 -59.6 dBc at cold_fast_passives; with an ideal booster
(a gain of 300, no delay) gm_dr1 reads -67 dBc at the three worst corners, so
the booster's speed, not the fold's DC level, sets HD3 there. Small inputs and
loads (10u/1u, 2u/2u, the review's figure of 49-52 degrees) cost the offset: the
sinks' output conductance turns a booster's offset into current at n1, and those
sizes would have added about 3 mV^2 of input offset variance
(notes/gm-trim-offset.md). Raising the booster's DC gain by 8 dB (a negative
resistance at its output, as an experiment) improved every corner but
cold_fast_passives, where the closed-loop HD3 fell by 0.9 dB.

First fix, on the block benches: a booster of 10 uA (4 units), an 80u/1u input
pair (same area as before, four times the fT at twice the current), 6u/6u NMOS
loads (their mirror pole near 10 MHz, well below the crossing), and a lag-lead
network at the output, 310 fF of cmim in series with 14 kOhm of rppd, so that
the crossing sits at 19-31 MHz and the resistor's zero returns the phase the
fold node takes. The ncas diode at 2.6 um (was 2.5) puts the fold nodes at
3.6-4.0 kT/q.

The search: about 60 variants on the five corners, each through gm_boost and
gm_dr1 (the run folders' decks, ngspice, schematic). The rows that bound it were
booster_margin (60 degrees), fold_transfer_peaking (0.3 dB, worst always at
cold_fast_passives, where the loop crosses highest) and gm_hd3 (-62 dBc, worst at
cold_fast_passives or fast_hot_low_supply, where it crosses lowest): the
crossing moves by 1.6 over the corners with the weak-inversion input pair's gm,
so the margin is spent at the cold corners and the HD3 at the hot ones.

Noise: the estimate fell, 136.7 uV rms at tt against 148.8 (benches/noise.sp),
since the boosters carry twice the current; no trade to record there.

## On the whole filter

The first fix met every block row but cost the whole filter HD3 at every
corner. `signoff sim signoff/bierot.toml function --corner
cold_fast_passives,slow_cold,tt,fast_hot,fast_hot_low_supply --samples 0`
(schematic blocks, core extracted, trtol 7) read -63.95, -61.07, -61.54,
-55.83 and -59.12 dBc at tt, slow_cold, fast_hot, cold_fast_passives and
fast_hot_low_supply, against -64.44, -63.37, -62.97, -56.60 and -60.30 dBc in
the CI run of commit da3b710. hd3_transistors missed at cold_fast_passives.

Variants, each the function deck of that run folder at cold_fast_passives
rerun by plain ngspice with only bierot_gm replaced, and gm_boost and gm_dr1
at the five corners the same way:

| booster | crossing at cold_fast_passives (MHz) | least margin (deg) | peaking at cold_fast_passives (dB) | function HD3 at cold_fast_passives (dBc) |
|---|---|---|---|---|
| first fix: 80u/1u, 310 fF, 14 kOhm | 31.3 | 65.8 | 0.259 | -55.83 |
| 80u/1u, 310 fF, 18 kOhm | 33.8 | 69.1 | 0.207 | -55.82 |
| 80u/1u, 200 fF, 18 kOhm | 37.8 | 57.9 | 0.631 | -56.43 |
| 60u/1u, 250 fF, 22 kOhm | 37.4 | 68.0 | 0.268 | -56.09 |
| the same with the ncas diode at 2.8 um | 35.8 | 68.1 | 0.222 | -56.22 |

On the block benches alone: 250 fF with 14 kOhm peaked 0.45 dB, 60u/1u
inputs alone 0.19 dB, 22 kOhm with 310 fF 0.37 dB at slow_cold, and 60u/1u
with 220 fF and 22 kOhm 0.38 dB (0.33 dB with the 2.8 um diode). The ncas
diode at 2.8 um took gm_dr1's HD3 at fast_hot_low_supply to -62.8 dBc and
was not taken.

Reading: the whole filter's HD3 at cold_fast_passives follows the boosters'
crossing, about 0.6 dB for 31 to 38 MHz, and not their margin. The fold
transfer's peaking at cold_fast_passives (at most 0.3 dB) bounds the
crossing. The boosters now carry 60u/1u inputs and 250 fF with 22 kOhm.

Final figures, `signoff sim signoff/bierot.toml function tone30 step --corner
cold_fast_passives,tt,slow_cold,fast_hot,fast_hot_low_supply --samples 0 -j 2`
after merging the trtol 28 decks (schematic blocks, core extracted):

| figure | tt | slow_cold | fast_hot | cold_fast_passives | fast_hot_low_supply |
|---|---|---|---|---|---|
| function hd3_dbc | -64.12 | -61.16 | -61.96 | -56.14 | -59.55 |
| function hd3_held_dbc | -63.67 | -61.05 | -61.71 | -56.14 | -59.54 |
| model hd3_dbc (paired) | -67.01 | -69.31 | -63.47 | -63.46 | -62.96 |
| hd3_gap_db | 2.89 | 8.15 | 1.52 | 7.32 | 3.41 |
| function power_mw | 0.442 | 0.383 | 0.509 | 0.382 | 0.391 |
| tone30 rejection_db | 45.08 | refused | 44.65 | refused | 44.73 |
| tone30 rejection_gap_db | 0.64 | refused | 0.71 | refused | 0.73 |
| step f3db_mhz | 4.900 | 4.880 | 4.941 | 4.963 | 4.935 |
| step peaking_db | 0.264 | 0.230 | 0.319 | 0.276 | 0.287 |

hd3_transistors holds at cold_fast_passives by 0.14 dB only, short of the
0.5 dB aimed at. Rejection rose by 2 to 3.7 dB where it was read, above the
43 dB aim. At slow_cold and cold_fast_passives tone30_post.py refused the
output tone as not steady over 600-1200 ns (halves differ by 31.6 % and
16.9 %), so rejection_30mhz had no figure there (mended below). Power at
tt is 0.442 mW against the 0.45 mW budget, so the boosters cannot take more
current. The model bench, the agreement bench, peaking_mismatch and the
fault runs were not run on the final sizes.

## Landed, with the start-up mended

The late start at the two cold corners came from the sinks' gate line, which
charged from its bias current alone. Fold-node followers onto sref mend it
(notes/gm-startup-cold.md), and the boosters landed with them. In the
clean-clone CI run of 905a8f7 (schematic blocks, core extracted), tone30 reads
43.82 to 45.98 dB over the five corners, and rejection_agreement 0.69, 0.74, 0.71, 0.48, 0.73 dB at tt,
slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply. The whole
filter's HD3 on transistors is -63.98 to -56.65 dBc, and on the held samples -63.54, -62.55, -61.79, -56.59, -59.48 dBc
at those corners. Most of what the table above lost was the start-up's tail
in the function bench's window. The boosters' rows read 68.0 to 72.1 degrees of margin and
0.15 to 0.27 dB of peaking.
