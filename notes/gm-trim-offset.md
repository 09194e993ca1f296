# Input offset: the trim pair set 63 % of it; cut back, the sinks now lead

Symptom: the whole filter's offset deck read an input-referred offset sigma of
2.80 mV at tt (30 fixed seeds, commit 0d2461b), of which the CMFB trim pair
(XMRP/XMRN, 24 of each fold node's 55 uA, l=1u) set 63 % of the variance.

The bench: benches/blocks/gm_offset.sp, the bias cell and the transconductor in
closed loop on the core's DC load, one DC sweep a sample. That load is
28.9 kOhm across n1p-n1n, not gm_dr1's 31.25 kOhm: the model's DC response at tt
with the extracted core's capacitances (tests/cases/model_typical.json,
rotating capacitors 215.5-216.3 fF) gives v(n1p)-v(n1n) = 2.897 V per 100 uA of
side current, 1/(160 MHz x 216 fF); the load hardly moves the input-referred
offset. The bench instances the bias cell and the transconductor first, so a
seed draws the same mismatch for their devices as in benches/offset.sp: on commit
0d2461b it read 2.70 mV on the 30 seeds where the whole filter read 2.80 (with
the follower's diode ahead of the transconductor, 3.67 mV: the same seeds land on
other devices).

Split (the run folder's deck, ngspice, 100-300 seeds, mismatch kept on one group
of devices and removed from the rest with mm_ok=0; the kit's mismatch is
3.9 mV um (NMOS) and 2.2 mV um (PMOS) of Vt over sqrt(WL), plus 2 nm of L and
4 nm of W per device; sigma in mV):

| devices | commit 0d2461b | this change |
|---|---|---|
| trim pair | 2.06 | 0.66 |
| fixed sinks | 0.85 | 1.17 |
| tails | 0.66 | 0.34 |
| PMOS sources | 0.51 | 0.28 |
| input pair | 0.31 | 0.32 |
| boosters' inputs | 0.36 | 0.42 |
| boosters' loads | 0.87 | 0.45 |
| everything else (bias cell, cascodes, CMFB amplifier) | 0.01 | 0.02 |
| all, 1000 seeds | 3.14 (100) | 1.60 |
| all, the 30 fixed seeds (gm_offset_sigma) | 2.70 | 1.91 |

Cause, and what sets the rest: a device's share is its mismatch current over Gm,
about gm_device/Gm times its Vt mismatch. The trim pair ran at l=1u with gm/I
near 25 /V on 24 uA. The sinks cannot be long and in strong inversion both: the
fold node sits at 3.6-4.1 kT/q, at the sinks' knee (gm/I 18.6 /V at any length
for their inversion level), and a longer or wider sink adds drain capacitance to
the fold node, which the boosters' loops cannot afford
(notes/gm-booster-loop.md): l=5u read 1.61 mV in all (500 seeds) and raised
the transfer's peaking to 0.45 dB, and 25 % wider ones cut the total to 1.61 mV with
HD3 -62.4 dBc at fast_hot_low_supply. The boosters' offset reaches n1 through the
sinks' output conductance at the knee (2.1 uS/uA), 1.15 times its own size.

Fix (circuits/gm.spice):
- the fixed share 19 sink units (47.5 uA), the trim pair about 6 uA (11 % of the
  fold node's 55 uA), 12 fingers of 1.38u/2.5u, in strong inversion, where its
  current mismatch falls with length and hardly with width;
- the CMFB's loop gain from its amplifier: a cascoded mirror of MCL1 (MCX, 8 of
  its 20 fingers, 4 uA) pulls from cmo, so MCL2 carries 6 uA and takes MC1's
  signal as well as MC2's (1.4 times MC2's alone), and the trim pair mirrors
  MCL2 about 1:1. The loop's transconductance is 0.6 of the old one, its crossing
  5.0-6.7 MHz instead of 8.1-10.4, and its DC gain 56-60 dB;
- MCL1, MCX, MCL2 and the trim pair share one finger and length, so that ca and
  cmo sit at one voltage: with MCL1 at l=1u, MC1 and MC2 (l=0.5u) saw 60 mV of
  drain voltage between them and the n1 CM moved by 3 mV over the corners;
- tails and PMOS sources at l=4u (same overdrive);
- sense capacitors 7.2 um to 8.8 um (80 to about 118 fF), for the CMFB's phase
  with the lower cmo pole: each side of n1 carries 38 fF more (1.5 % of C1).

Start-up, found on the first whole-filter runs of this change: tone30's post
refused every corner ("the output has not settled over --ref-hi", 5 to 59 mV
over 450-600 ns) and the function bench read HD3 -55.0 dBc at
cold_fast_passives. A transient of gm_dr1's closed-loop copy from a 100 ns
supply ramp (ngspice, schematic; n1 CM less its settled value at 0.45, 0.6 and
0.8 us) read -52, -16 and -2.6 mV at tt on commit 0d2461b, and up to -275 mV at
0.45-0.6 us on this change. Three lines were slow:
- ib_gm: the tails and sources at l=4u put about 1900 um^2 of PMOS gate on it,
  three times as much, which the bias cell's 10 uA brought down from vdd only
  by about 0.6 us. With the tails and sources back at l=2u the start-up was as
  before, but the n1 CM spread over 4.8 mV over the corners and HD3 read
  -62.0 dBc at cold_fast_passives; the bias cell now pulls the line down at
  start-up (MKS, MKN, MKK, MKP in circuits/bias.spice), until the mirrors on it
  conduct;
- sref: 19 sink units a side on a 10 uA reference; now 15 uA (6 units);
- pcas: one sink unit into the PMOS cascodes' gates; now two.
After these, the same transient reads -47, -55, -29, +78 and -38 mV at 0.45 us
and at most 12.7 mV at 0.6 us at tt, slow_cold, fast_hot, cold_fast_passives
and fast_hot_low_supply (commit 0d2461b: -52, -66, -43 and -48 mV at the first
four, and at most 16.8 mV at 0.6 us), most of it vcm_ref's own settling in the bias cell (17-19 mV low
at 0.6 us, as before).

Tried: with 4u/4u booster loads, the trim pair at l=2u read 1.91 mV (500 seeds)
with 65 degrees of CMFB margin at fast_hot, at l=2.25u 1.78 mV with 63; with
6u/6u loads and 80 fF sense capacitors, at l=3u 1.69 mV with 53 degrees and at
l=4u 1.64 mV with 41 degrees (gm_cmfb); MCX at 4 of 8 fingers (k = 0.5) with l=2u read 59 degrees at
fast_hot, at 3/8 (l=1u cascodes) 61 degrees with the CM spread over 4.5 mV.

Figures of this change, `signoff sim signoff/bierot.toml gm_dr1 gm_cmfb gm_boost bias_dc --corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0`,
`signoff sim benches/crossings.toml gm_dr1 gm_cmfb gm_boost --corner hot_slow_passives --samples 0`,
`signoff sim signoff/bierot.toml cmfb noise --corner ... --samples 0` (schematic
of the transconductor, bias, phases and follower, core extracted):

| figure | tt | slow_cold | fast_hot | cold_fast_passives | fast_hot_low_supply | hot_slow_passives |
|---|---|---|---|---|---|---|
| gm_dr1 gm_us | 70.58 | 67.72 | 74.28 | 80.28 | 73.63 | 62.56 |
| gm_dr1 gout_us | 1.814 | 1.309 | 2.718 | 2.083 | 2.739 | 1.708 |
| gm_dr1 fold_share_pct | 0.494 | 0.521 | 0.638 | 0.527 | 0.710 | 0.706 |
| gm_dr1 hd3_dbc | -66.91 | -70.32 | -63.31 | -62.75 | -62.93 | -66.91 |
| gm_dr1 hd3_est_dbc | -67.11 | -70.39 | -63.41 | -64.64 | -63.09 | -67.39 |
| gm_dr1 sink_vds_min_ut | 7.960 | 8.386 | 7.798 | 7.211 | 7.578 | 8.293 |
| gm_dr1 casc_vds_min_ut | 4.039 | 4.342 | 4.147 | 3.168 | 3.934 | 4.649 |
| gm_dr1 fold_vds_ut | 3.921 | 4.044 | 3.650 | 4.042 | 3.644 | 3.644 |
| gm_dr1 pair_vsd_min_v | 0.518 | 0.591 | 0.447 | 0.592 | 0.416 | 0.415 |
| gm_dr1 src_casc_vsd_min_v | 0.479 | 0.433 | 0.534 | 0.456 | 0.305 | 0.283 |
| gm_dr1 cm_err_mv | 0.619 | 1.708 | -1.790 | 1.584 | -0.630 | -0.553 |
| gm_dr1 idd_gm_ua | 175.1 | 173.1 | 176.1 | 173.1 | 174.7 | 174.7 |
| gm_dr1 gain_db | 6.324 | 6.025 | 6.657 | 7.412 | 6.576 | 5.282 |
| gm_dr1 input_pole_mhz | 23.57 | 20.33 | 27.47 | 28.60 | 27.32 | 19.61 |
| gm_cmfb pm_deg | 62.72 | 64.29 | 59.25 | 62.07 | 59.24 | 62.28 |
| gm_cmfb fu_mhz | 5.73 | 6.71 | 5.02 | 6.63 | 4.98 | 4.89 |
| gm_cmfb t_dc_db | 59.79 | 59.91 | 57.28 | 59.73 | 56.09 | 56.34 |
| gm_boost pm_deg | 69.30 | 73.61 | 65.59 | 66.01 | 66.08 | 73.38 |
| gm_boost gm_db | 14.67 | 13.14 | 16.62 | 13.94 | 16.75 | 15.89 |
| gm_boost t_dc_p_db | 31.48 | 30.98 | 30.55 | 30.91 | 29.57 | 29.62 |
| gm_boost fu_p_mhz | 23.80 | 30.95 | 19.42 | 30.82 | 19.13 | 18.11 |
| gm_boost peak_db | 0.144 | 0.074 | 0.191 | 0.238 | 0.180 | 0.068 |
| gm_boost peak_p_mhz | 13.4 | 13.4 | 11.3 | 20.1 | 11.3 | 7.1 |
| gm_boost fold_err_mv | -0.117 | -0.705 | 0.666 | -0.727 | 0.765 | 0.793 |
| cmfb pm_deg | 62.92 | 65.81 | 58.05 | 60.95 | 58.07 | not run |
| cmfb fu_mhz | 5.67 | 6.17 | 5.35 | 7.09 | 5.30 | not run |
| noise vn_in_uvrms | 133.3 | 133.8 | 134.5 | 112.8 | 135.5 | not run |

`signoff sim signoff/bierot.toml gm_offset --corner tt`: gm_offset_sigma
1.911 mV (30 seeds). The row has 0.09 mV to spare and the true sigma is 1.60 mV:
the fixed seeds draw high here.

Landed with the boosters' final sizes (60u/1u inputs, 250 fF with 22 kOhm,
notes/gm-booster-loop.md); the tables above are of the first booster sizes.
On the final sizes, schematic: `signoff sim signoff/bierot.toml gm_offset
--corner tt --samples 30` reads 1.59 mV. The whole filter's offset deck
(benches/offset.sp, trtol 28, core extracted) reads a sigma of 1.85 mV over
the 30 fixed seeds (offset_sigma_design, at most 2 mV). Samples 1 to 12 ran in
`signoff sim signoff/bierot.toml offset --corner tt --samples 30 -j 2`, which
was stopped for time, and samples 13 to 30 were the same run folder's deck
with only the seed changed, run by plain ngspice.

With the start-up followers of notes/gm-startup-cold.md, which come before
the sinks in circuits/gm.spice and so move the later devices' mismatch draws,
the clean-clone CI run of 905a8f7 reads gm_offset_sigma 1.61 mV and
offset_sigma_design 1.82 mV (30 fixed seeds at tt, one signoff run of
each row). The followers carry no current in operation. The CI run of
e090389, with an NMOS pull-down in the bias cell as well, read 1.89 and
1.94 mV.
