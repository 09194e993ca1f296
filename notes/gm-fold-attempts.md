# Folded transconductor: attempts

Every attempt ran `signoff sim signoff/bierot.toml gm_dr1 --corner CORNERS --samples 0 -j 3 --out build/work_gm/dr1`
(and `signoff sim benches/crossings.toml gm_dr1 --corner hot_slow_passives --samples 0 --out build/work_gm/dr1`
where hot_slow_passives is listed) on the schematic of circuits/gm.spice as it
stood. Figures are gm_dr1's: Gm (uS), gout (uS a side), fold share (%),
closed-loop HD3 and held-trajectory HD3 (dBc), the sinks' and cascodes' room
and the fold node (kT/q), n1 CM less vcm_ref (mV) and supply current (uA).
Diagnostic DFTs of single devices' currents ran the run folder's deck with
extra lines, `ngspice -b` (schematic).

1. First fold. Tails 14 units (35 uA), pair 100u/1u, RS 36 um (9.4 kOhm),
   PMOS sources 7 units (17.5 uA) under 40u/1u cascodes, fixed sinks 12 units
   from a 10 uA cascoded reference, trim pair 2.25 x a cascoded MCL2, MC1 = MC2,
   cascode gates on ncas. tt: Gm 63.3, gout 3.9, share 10.3, HD3 -54.5, held
   -52.4, sinks 6.96, cascodes 2.17, fold 4.79, CM -3.0, 150.6 uA. The pair's
   own current -65.9 dBc, the cascodes' -52.6 dBc, -58.6 dBc with n1 held
   (notes/gm-fold-share-distortion.md).
2. Sources 10 units (25 uA), trim re-balanced. tt: HD3 -57.5, share 11.2,
   cascodes 2.76. With a wider ncas diode (fold lower): 2.5 um, -59.7 dBc,
   share 16.1, gout 6.2; 3 um, -60.6 dBc, share 21.6, gout 7.6, Gm 55.4;
   4 um, -61.5 dBc, share 33, Gm 47.
3. Cascodes 200u/2u: tt -50.8 dBc (fold 5.35 kT/q, cascodes 1.66); with a
   2.5 um ncas diode -54.0 dBc.
4. Tails 12 units, sources 12 or 14 units, 12 or 16 sink units: tt -57.9 to
   -58.7 dBc at 165-175 uA. Moving n1 up by 45 mV in the held copy took the
   held HD3 only from -53.7 to -57.1 dBc.
5. Boosters on the cascode gates (PMOS pair per side, input on the fold node,
   reference xsd), cascodes 100u/1u, 2.5 uA per booster, sources 8 units:
   tt Gm 70.3, gout 1.8, share 0.45, held -64.1 dBc, but closed loop -55.0
   dBc (HD5 -67.8): the booster too slow at 1 MHz. 5 uA per booster: -56.7.
   Cascodes 50u/0.5u: -63.0 closed, -63.9 held.
6. The same at six corners: HD3 -63.0, -64.0, -62.4, -51.6, -58.1, -60.6
   (tt, slow_cold, fast_hot, cold_fast_passives, fast_hot_low_supply,
   hot_slow_passives); sinks 6.08 kT/q at cold_fast_passives
   (notes/gm-fold-cm-reference.md); PMOS source cascodes 0.11 and 0.10 V at
   the two 1.08 V hot corners (notes/gm-fold-source-room.md).
7. pcas diode 1u/3u, R0 in circuits/bias.spice 257 um, trim +0.5 uA: HD3
   -65.3, -67.9, -63.4, -57.7, -62.8, -67.5; sinks 7.73, 8.05, 7.59, 6.88,
   7.35, 8.06; CM -5.2 to -8.2 mV. At cold_fast_passives the cascodes had
   2.1 kT/q at the lowest excursion.
8. ncas diode 3u/2u (fold 3.4-3.6 kT/q, the boosters keep the share at
   1.1-1.3 %), trim -0.75 uA: cold_fast_passives -61.6, fast_hot_low_supply
   -63.0, tt -65.7 dBc. A 4 um diode: -61.9, -62.3, -65.0 dBc. Booster tail 3
   units: no gain (-61.9 at cold_fast_passives).
9. Pair 200u/0.5u (w/l 400), RS 40 um: -62.4, -63.3, -66.5 dBc; with tails 15
   units: -62.9, -64.2, -67.4 dBc. Sources 7 units and booster 1 unit to save
   current: -61.5 at cold_fast_passives, so the boosters keep 2 units.
10. `signoff sim signoff/bierot.toml gm_cmfb --corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0`:
    pm_deg 52.9, 60.1, 45.0, 50.8, 45.0 (notes/gm-fold-cmfb-margin.md).
    Sense caps 80 fF and MC1, MC2 16u/0.5u: 59.5 at fast_hot.
11. Trim -0.95 uA (2.4 x MCL2) to centre the CM, input cmim 13 um so that the
    input pole stays near its earlier 24.7 MHz at tt (the smaller pair gate had
    moved it to 29.5 MHz). HD3 -66.7, -69.8, -63.8, -62.9, -63.4, -67.8 dBc,
    sinks 7.18 kT/q or more, CM -1.1 to +1.4 mV, gm_cmfb 59.7-68.1 degrees. On
    the whole filter the noise estimate read 182.8 uV rms at tt, against 86.1
    before the fold (notes/gm-fold-booster-noise.md).
12. Booster inputs 40u/2u, loads 4u/4u, ncas diode 2.5 um (noise 148.8 uV rms
    at tt). Variants: booster tail 4 units, 140 uV rms, 175 uA; ncas diode 2 um
    with that tail, 133 uV rms but -61.6 dBc at cold_fast_passives. This is
    circuits/gm.spice as it stands:

| figure | tt | slow_cold | fast_hot | cold_fast_passives | fast_hot_low_supply | hot_slow_passives |
|---|---|---|---|---|---|---|
| gm_us | 70.8 | 68.1 | 74.5 | 80.6 | 73.9 | 62.8 |
| gout_us | 1.83 | 1.31 | 2.74 | 2.08 | 2.75 | 1.72 |
| fold_share_pct | 0.55 | 0.51 | 0.71 | 0.52 | 0.75 | 0.74 |
| hd3_dbc | -67.9 | -71.2 | -64.9 | -63.0 | -64.4 | -69.0 |
| hd3_est_dbc | -67.0 | -70.2 | -64.0 | -64.3 | -63.6 | -68.0 |
| sink_vds_min_ut | 8.00 | 8.36 | 7.83 | 7.18 | 7.60 | 8.32 |
| casc_vds_min_ut | 4.01 | 4.24 | 4.15 | 3.06 | 3.93 | 4.65 |
| fold_vds_ut | 3.98 | 4.12 | 3.68 | 4.12 | 3.67 | 3.67 |
| pair_vsd_min_v | 0.52 | 0.59 | 0.45 | 0.59 | 0.42 | 0.41 |
| src_casc_vsd_min_v | 0.48 | 0.43 | 0.53 | 0.46 | 0.30 | 0.28 |
| cm_err_mv | 1.61 | 1.23 | -0.76 | 0.92 | 0.14 | 0.37 |
| idd_gm_ua | 165.2 | 162.4 | 167.2 | 162.4 | 165.7 | 165.6 |
| gain_db | 6.36 | 6.09 | 6.69 | 7.46 | 6.62 | 5.33 |
| input_pole_mhz | 23.8 | 20.4 | 28.3 | 28.9 | 28.1 | 19.8 |
| gm_cmfb pm_deg | 65.6 | 68.7 | 59.1 | 65.4 | 59.2 | 63.7 |
| gm_cmfb fu_mhz | 9.1 | 10.4 | 8.2 | 10.2 | 8.1 | 8.0 |
| gm_cmfb t_dc_db | 63.1 | 63.9 | 60.8 | 63.8 | 60.0 | 60.2 |

Commands for the table: `signoff sim signoff/bierot.toml gm_dr1 gm_cmfb --corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0 -j 3 --out build/work_gm/dr1`
and `signoff sim benches/crossings.toml gm_dr1 gm_cmfb --corner hot_slow_passives --samples 0 -j 2 --out build/work_gm/dr1h`
(schematic of the transconductor and the bias cell).

## Whole filter

With circuits/gm.spice and circuits/bias.spice as they stand (transconductor,
bias, phases and follower schematic, core extracted from
build/gds/bierot_core.gds):

| figure | tt | slow_cold | fast_hot | cold_fast_passives | fast_hot_low_supply | hot_slow_passives |
|---|---|---|---|---|---|---|
| function hd3_dbc | -65.5 | -64.0 | -62.9 | -56.8 | -61.1 | -65.7 |
| function gain_db | 5.93 | 4.94 | 7.01 | 7.71 | 6.91 | 4.24 |
| function power_mw | 0.419 | 0.362 | 0.483 | 0.361 | 0.372 | 0.373 |
| model hd3_dbc | -66.9 | -69.2 | -64.1 | -63.4 | -63.5 | not run |
| model gain_db | 5.94 | 4.96 | 7.03 | 7.73 | 6.94 | not run |
| model f3db_mhz | 4.89 | 4.86 | 4.89 | 4.93 | 4.89 | not run |
| model rejection_db | 44.7 | 45.6 | 44.0 | 43.8 | 44.0 | not run |
| model ron_top_ohm | 775 | 2287 | 471 | 1749 | 1228 | not run |
| cmfb pm_deg | 65.8 | 70.0 | 58.0 | 64.5 | 58.0 | not run |
| cmfb fu_mhz | 9.0 | 9.5 | 8.8 | 10.9 | 8.7 | not run |
| noise vn_in_uvrms | 148.8 | 147.9 | 153.4 | not run | not run | not run |

Commands: `signoff sim signoff/bierot.toml function --corner tt,fast_hot_low_supply,cold_fast_passives --samples 0 -j 3 --out build/work_gm/func`,
the same with `--corner slow_cold,fast_hot -j 2 --out build/work_gm/func2`,
`signoff sim benches/crossings.toml function --corner hot_slow_passives --samples 0 --out build/work_gm/func3`,
`signoff sim signoff/bierot.toml model --corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0 -j 3 --out build/work_gm/model`,
`signoff sim signoff/bierot.toml cmfb --corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0 -j 3 --out build/work_gm/cmfb`
and `signoff sim signoff/bierot.toml noise --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/work_gm/noise`.
Before the fold the function bench read -57.9, -58.9, -52.1, -55.0, -49.8 and
-52.6 dBc and 5.1, 4.5, 5.7, 6.7, 5.7 and 3.6 dB (notes/crossings.md), and the
noise estimate 86.1 uV rms at tt. The gain rose by 0.4 to 1.2 dB because the
output conductance fell from 6.5-7.7 to 1.3-2.8 uS a side at the same Gm; it
stays inside 3 to 9 dB. At cold_fast_passives the filter reads -56.8 dBc where
the transconductor alone reads -63.0 dBc on gm_dr1; the n1 and n3 nodes were
not written out in these runs, so the split between the core and the follower
there was not measured. tone30 was run on attempt 11's circuit only
(`signoff sim signoff/bierot.toml tone30 --corner cold_fast_passives,fast_hot --samples 0 -j 2 --out build/work_gm/tone`):
rejection_db 43.5 and 43.9, against 43.0 at cold_fast_passives before the fold.
On that circuit the function bench read -64.4, -63.4, -61.9, -57.4, -60.5 and
-64.9 dBc. step was not run.

## Planted fault

tests/faults/gm_fold_cascode_gate_ncas.patch puts the p side's cascode gate on
ncas. Applied to a copy of the project, gm_dr1
(`signoff sim signoff/bierot.toml gm_dr1 --corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0`
and benches/crossings.toml at hot_slow_passives, schematic) reads:

| figure | tt | slow_cold | fast_hot | cold_fast_passives | fast_hot_low_supply | hot_slow_passives |
|---|---|---|---|---|---|---|
| fold_share_pct | 17.8 | 24.3 | 14.2 | 24.7 | 14.4 | 14.1 |
| hd3_dbc | -62.8 | -65.9 | -59.2 | -58.5 | -59.0 | -61.1 |
| gout_us | 5.38 | 5.77 | 5.60 | 6.68 | 5.64 | 4.49 |
| cm_err_mv | 12.9 | 19.0 | 4.9 | 19.2 | 6.0 | 5.9 |
| gain_db | 3.83 | 2.21 | 4.80 | 3.48 | 4.71 | 3.47 |
| sink_vds_min_ut | 8.43 | 9.25 | 8.01 | 8.09 | 7.79 | 8.50 |

sink_headroom does not see it (the CM rises). A row of at most 5 % on
fold_share_pct misses at every corner; one of at most -62 dBc on hd3_dbc misses
at four of the six.
