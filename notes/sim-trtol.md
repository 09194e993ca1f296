# Whole-filter decks: trtol 28

Symptom: CI took 65 minutes on 8 cores, and its transistor-level benches an estimated
370 CPU-minutes: offset about 5 CPU-minutes a sample (30 samples), step about
6 a run (16 runs with agree), function about 12 and tone30 about 7 a corner.
The five function runs start last, after the offset samples, and set the end.

Cause: ngspice's `rusage all` on one offset sample at tt (commit 59b33b3, plain
ngspice on the deck that `signoff sim signoff/bierot.toml offset --corner tt
--samples 2` wrote, schematic blocks with the drawn core extracted) gives 295 s
of analysis, 267 s of it in loading the matrix and 4.7 s in solving it: 24,428
time points, 6,109 of them rejected, 84,452 iterations. The circuit holds 548
PSP transistors, 302 of them in the sequencer's kit cells, and each load
evaluates every one of them. The solver (KLU or `option sparse`) and the
testbench sampler (about 7 %) are not where the time goes. The number of time
points is.

Fix: benches/offset.sp, step.sp, tone30.sp and function.sp set `option
trtol=28`, against ngspice's default of 7, which widens the bound on the local
truncation error per step fourfold. reltol (1e-3) and chgtol (1e-15) stay.

## The figures, default against trtol 28

Each pair runs the same deck with only trtol changed (plain ngspice, decks of
the CI run folders of commits 59b33b3 and da3b710, same corner and seed).

| deck, corner | figure | trtol 7 | trtol 28 |
|---|---|---|---|
| offset, tt sample 1 | offset_mv | -1.67697 | -1.68050 |
| | gain_step | 1.95243 | 1.95133 |
| | time points, iterations | 24,428, 84,452 | 12,857, 47,660 |
| | analysis CPU (s) | 295 | 172 |
| step, tt | f3db_mhz | 4.94959 | 4.94867 |
| | peaking_db | 0.28398 | 0.28360 |
| step, cold_fast_passives | f3db_mhz | 5.01518 | 5.01631 |
| | peaking_db | 0.31872 | 0.32055 |
| tone30, fast_hot | rejection_db | 41.0254 | 41.0249 |
| function, cold_fast_passives | hd3_dbc | -56.6021 | -56.6315 |
| | hd3_held_dbc | -56.6012 | -56.5969 |
| | power_mw | 0.36390 | 0.36420 |
| | held_error_mv | 0.253 | 0.261 |

`make sim` on a fresh clone of commit dd1b095 (trtol 28, the ADC's sampler on its own
supply) read at tt: function hd3_dbc -64.388 and hd3_held_dbc -63.923 dBc, tone30
rejection_db 42.851 dB, step 4.9487 MHz and 0.2836 dB, against -64.437, -64.051,
42.857, 4.9496 and 0.2840 in the CI run of da3b710 (trtol 7, the sampler on vdd).
The held figure moved 0.13 dB with both changes together. make sim took 8.6 minutes
of wall time and 19.5 CPU-minutes for its five benches.

trtol 14 read offset_mv -1.67729 in 18,271 points (245 s). HD2, which has no
row, rose from -98.1 to -89.4 dBc at cold_fast_passives: the numerical floor
of the harmonic read, 30 dB under HD3.

## The stall of a latch flip

A larger step across a flip-flop's latch flip was what stalled runs at reltol
1e-3 with the default chgtol (notes/sim-timestep-rst-n.md). benches/blocks/seq_tran.sp
reproduces that stall at slow_cold (242.394 ns, "trouble with node rst_n")
with `reltol=1e-3` alone. Run at the five corners (`signoff sim
signoff/bierot.toml seq_tran --samples 0`, then plain ngspice with the options
added) it read:

| options | tt | slow_cold | fast_hot | cold_fast_passives | fast_hot_low_supply |
|---|---|---|---|---|---|
| reltol=1e-3 | pass | stalls | pass | pass | pass |
| reltol=1e-3 chgtol=1e-15 | pass | pass | pass | pass | pass |
| with trtol=14 | pass | pass | pass | pass | pass |
| with trtol=28 | pass | pass | pass | pass | pass |
| with trtol=56, 70 or 140 | | pass | | | |

"pass" is a finished run with no one-hot, rotation or reset error. The stall
follows chgtol and not trtol, so trtol 28 keeps a wide margin on this probe. It
is one probe, not a proof: a time-out in CI would still fail the run.
