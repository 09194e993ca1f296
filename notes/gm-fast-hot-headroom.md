# Sinks' headroom and HD3 at fast_hot

Symptom: row sink_headroom (benches/blocks/gm_dr1.sp) missed at fast_hot,
6.56 kT/q against at least 7, and the whole filter's transistor HD3 (function
bench) was -45.1 dBc there against -53.4 at tt (CI sign-off run, schematic).

Causes: the CMFB left the n1 common mode 15 mV under vcm_ref at fast_hot
(notes/gm-cmfb-centering.md), and the PMOS pair's source-drain voltage fell to
0.11 V at the top of the swing. Behind both, the pair's own nonlinearity sets a
floor: with split tails of I = 30 uA, HD3 grows as (Gm/I)^3, and 99 uS of Gm,
needed because the sinks loaded n1 with 27 uS a side, left the block near
-54 dBc even at tt.

Attempts 1 to 3 each ran `signoff sim signoff/bierot.toml gm_dr1 --corner fast_hot --samples 0`
(schematic):
1. fixed share 70 %, trim 30 % (sinks 18 fingers, trim 1.8 x a 5 uA diode):
   6.12 kT/q, n1 CM 29 mV under vcm_ref, block HD3 -48.8 dBc.
2. fixed share 50 %, trim 50 %, CMFB tail 20 uA (sinks 13 fingers): 6.32 kT/q,
   CM 23 mV under, HD3 -48.1 dBc; loop gain 12 -> 17 dB.
3. sinks 12 fingers, centred at tt: 6.56 kT/q, CM 15 mV under, HD3 -47.1 dBc.

Attempts 4 to 6 ran the gm_dr1 deck that signoff writes for each corner, with
the trial netlist in place of circuits/gm.spice (`ngspice -b`, schematic):
4. pair in moderate inversion (w/l 100, 50, 25), RS re-set for the same Gm:
   pair Vsd at fast_hot 0.18, 0.22, 0.28 V and block HD3 there -48.5, -49.2,
   -51.1 dBc, but slow_cold fell from -58.3 to -55.4, -53.8, -54.0 dBc, and the
   sinks still had 6.5 kT/q.
5. sinks, their reference and the trim pair at l=4u: the CM error at fast_hot
   fell from -15 to -3 mV (6.96 kT/q) and gout to 20 uS, but the CM's rise cost
   the pair its room: block HD3 -43.9 dBc at fast_hot.
6. pair w/l 50, fixed share at l=8u, MC1 1.15 x MC2, RS 5.6 kOhm: the sinks kept
   7.11-8.30 kT/q at the four corners and the block gave -55.5, -57.6, -50.8 and
   -55.0 dBc (tt, slow_cold, fast_hot, cold_fast_passives), gout 20-25 uS. In
   the whole filter (`signoff sim signoff/bierot.toml function --corner fast_hot --samples 0 -j 1 --out build/run-gm-fh`)
   HD3 was -48.2 dBc, gain 7.17 dB. In a close variant (MC1 1.25 x MC2, RS
   5.9 kOhm), moving the CMFB reference by +-20 mV showed HD3 at fast_hot
   improving as the CM fell (CM 0.369, 0.350, 0.332 V: -47.9, -50.2, -51.9
   dBc), and with attempt 4's w/l 25 pair it kept improving down to 5.4 kT/q
   (-52.3 dBc): there the top of the swing, not the sinks' tail, limits.

Fix now (circuits/gm.spice): each side's sinks sit under a weak-inversion
cascode, which takes the output conductance to 6.5-7.7 uS a side, so 69 uS of
Gm gives the passband gain (RS 6.9 kOhm); the pair is at w/l 25 for room at
fast_hot; the fixed share's reference is cascoded like the outputs, and the CM
is set above vcm_ref when cold (notes/gm-cmfb-centering.md). A first version
with the fixed share at l=8u did not settle within the function bench's window
(notes/gm-cmfb-slow-path.md).

Block, `signoff sim signoff/bierot.toml gm_dr1 --corner tt,slow_cold,fast_hot,cold_fast_passives --samples 0`,
and whole filter, `signoff sim signoff/bierot.toml function --corner slow_cold,cold_fast_passives --samples 0 -j 2 --out build/run-final-f1`
and the same with `--corner tt,fast_hot --out build/run-final-f2` (schematic):

| figure | tt | slow_cold | fast_hot | cold_fast_passives |
|---|---|---|---|---|
| sinks' lowest drain voltage (kT/q) | 7.70 | 8.24 | 7.10 | 7.20 |
| pair's lowest source-drain voltage (V) | 0.32 | 0.38 | 0.26 | 0.40 |
| block HD3 (dBc) | -59.5 | -61.9 | -54.3 | -58.3 |
| function hd3_dbc | -56.7 | -56.5 | -50.4 | -51.9 |
| function gain_db | 5.90 | 5.24 | 6.61 | 7.51 |

Still open: the function bench's HD3 misses the -53 dBc aimed at, at fast_hot
(-50.4, 0.4 dB inside the specification's -50) and at cold_fast_passives
(-51.9). The function deck run again with the n1 and n3 nodes
written out (the run folders' decks, `ngspice -b`, schematic) shows where:

| node, 1 MHz HD3 (dBc) | fast_hot | cold_fast_passives |
|---|---|---|
| n1 (transconductor) | -48.9 | -56.1 |
| n3 (core output) | -50.4 | -53.8 |
| outp (follower) | -50.4 | -51.9 |

At fast_hot the transconductor sets the figure. The block bench reads 5 dB
better there because its 31.25 kOhm load does not follow cmim: in the filter,
Req grows as cmim falls 10 %, so n1 swings +-0.113 V about 0.339 V (0.225 to
0.451 V) where the block bench swings +-0.094 V. At cold_fast_passives the
core and the follower add most of the HD3, outside this block.

With the capacitors re-centred on the drawn core (24/5/5 units,
notes/core-ratios-extracted.md), the same function bench on the extracted
core (`signoff sim signoff/bierot.toml step tone30 function gm_dr1
follower_dc bias_dc cmfb --corner tt,slow_cold,fast_hot,cold_fast_passives
--samples 0`) gives hd3_dbc -57.9, -58.9, -52.1 and -55.0 dBc and gain_db
5.1, 4.5, 5.7 and 6.7 dB: the larger C1 and the lower gain shrink the n1
swing. The -53 dBc aim is still missed at fast_hot, by 0.9 dB, and at the
crossing ff, 85 C, 1.08 V the filter gives -49.8 dBc (notes/crossings.md).
Seven attempts are recorded above; the ways left are those of design review
R4.1 (a sink stack in weaker inversion, so that the n1 common mode can sit
lower when hot).
