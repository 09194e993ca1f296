# Whole-filter transients and CI time

About 250 PSP transistors switch at 160 MHz in every whole-filter deck, and
the number of time points is set by how finely their edges are resolved,
not by the 0.25 ns largest step. A clean-clone CI with four corners took
61.5 min on 8 cores. The offset, step, tone30 and function decks took about
420 CPU-minutes of it (offset 30 samples of 6.6 min, step 14 runs, tone30
and function 4 runs each), with reltol 1e-4 at tt and the cold corners and
1e-3 at 85 C.

## Tolerances now

Every whole-filter deck sets `option reltol=1e-3 chgtol=1e-15` at every
corner (notes/sim-timestep-rst-n.md gives the stall this cures). The
[spice] options of signoff/bierot.toml stay at reltol 1e-4 for the block,
model and agreement benches.

Figures against reltol 1e-4 (plain ngspice on the decks written by `signoff
sim`, same cells and seeds, schematic blocks with the drawn core):

| deck, corner | figure | reltol 1e-4 | 1e-3, chgtol 1e-15 |
|---|---|---|---|
| step, tt | f-3dB, peaking, DC gain | 4.99337 MHz, 0.20345 dB, 5.08099 dB | 4.99333 MHz, 0.20338 dB, 5.08076 dB |
| step, slow_cold | f-3dB, peaking, DC gain | 4.99656 MHz, 0.19453 dB, 4.51067 dB | 4.99666 MHz, 0.19459 dB, 4.51019 dB |
| step, tt, seed 2 | f-3dB, peaking | 4.98922 MHz, 0.20795 dB | passes (1e-3 alone stalls) |
| tone30, tt | rejection, passband gain | 43.7324 dB, 5.75725 dB | 43.7327 dB, 5.75711 dB |
| function, tt | gain, HD3, power | 5.86286 dB, -62.072 dBc, 0.41964 mW | 5.86287 dB, -62.167 dBc, 0.41982 mW |
| offset, tt | gain, offset | 1.93603, 15.46 uV | 1.93599, 14.79 uV |

The offset moves by 0.7 uV, which is within 4 digits of a mismatch sample's
millivolt offset. HD3 moves by 0.1 dB. HD2 lies below -108 dBc in both runs
and is numerical noise.

## Cost

CPU seconds for one run, plain ngspice or `signoff sim`, 3 runs at a time
beside other work on the same 8 cores:

| deck | reltol 1e-4 | 1e-3, chgtol 1e-15 | 1e-3, chgtol 3e-15 | 1e-3 alone |
|---|---|---|---|---|
| step tt, seed 2 | 319 | 266 | | 152 (stalls) |
| step tt | | 268 | 218 | 175 (seeds 1 and 3) |
| tone30, function, offset at tt, summed | 1406 | 1257 | | |

Time points in the step deck at tt: 29,000 at 1e-4, 25,900 with chgtol
1e-15, 19,100 with chgtol 3e-15 and 13,700 at 1e-3 alone. The gain of plain
1e-3 came almost wholly from coarser logic edges, and those edges are what
stalled. With chgtol 1e-15 the decks run at 0.84 to 0.89 of their 1e-4 time,
and the 85 C corners, which ran at plain 1e-3 before, now cost as much as
tt.

The whole check (`signoff sim signoff/bierot.toml step tone30 function
--corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply
--samples 0 -j 3`) finished every run without a stall, in these CPU seconds:

| deck | tt | slow_cold | fast_hot | cold_fast_passives | fast_hot_low_supply |
|---|---|---|---|---|---|
| step | 283 | 343 | 283 | 335 | 257 |
| tone30 | 471 | 603 | 496 | 594 | 511 |
| function | 492 | 582 | 482 | 581 | 459 |

## CI estimate, five corners

Per-run times from the four-corner CI (reltol 1e-4: step 8.9, tone30 16.6,
function 12.9, offset 6.6 CPU-minutes, half that at 85 C), scaled by the
ratios above:

| setting | offset (30) | step (15) | tone30 (5) | function (5) | total |
|---|---|---|---|---|---|
| before, 1e-4 and 1e-3 at 85 C | 198 | 125 | 66 | 52 | 441 |
| 1e-3, chgtol 1e-15 (now) | 172 | 116 | 72 | 56 | 416 |
| 1e-3, chgtol 3e-15 (estimate) | 135 | 91 | 56 | 44 | 326 |

With the model, agreement, noise and CMFB rows and signoff/core.toml on top,
416 CPU-minutes cannot fit in 45 minutes on 8 cores (52 minutes even with
every core busy throughout). chgtol 3e-15 would give about 41 minutes of
full load and fit only if the last function runs do not trail. It resolves
the flips less finely than 1e-4 did (largest step change 0.76 V against
0.58 V, notes/sim-timestep-rst-n.md) and it has been run on step at tt only
(4.99323 MHz, 0.20339 dB, 5.08093 dB), so it is not adopted.

## CI with five corners

A clean-clone `.ci/run` (empty HOME) of the commit that folded the
transconductor, with chgtol 1e-15 in every whole-filter deck, took 2613 s
(43.6 minutes) on 8 cores and 304 CPU-minutes; the spec check of
signoff/bierot.toml took 2468 s of it. The estimate above (416 CPU-minutes
for the four decks) took its per-run times from the four-corner CI, measured
on a busier machine: in this run an offset sample took 4 to 5 CPU-minutes, a
step run about 5, and tone30 and function at slow_cold 9.9 and 9.5, the
longest single runs (ps sampled every 15 s from 8 minutes into the run). The
function runs started last, at 30 to 32 minutes into the spec check, and
the one at cold_fast_passives ended it at 41 minutes.
