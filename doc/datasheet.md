# bierot datasheet

bierot is a third-order low-pass filter for the I/Q baseband of a low-power
IoT receiver, on IHP SG13G2. It is passive: a transconductor turns the input
into charge on the first node, and six rotating capacitors, switched at
160 MHz, carry charge between three history capacitors per side. Each
rotating capacitor crosses to the other side once a lap, which closes an
inverting loop without an amplifier and gives the complex pole pair. The
corner is set by the rotation rate and capacitor ratios, so it follows the
clock across process. A PMOS source follower per side drives the ADC's
sampler. You place one instance for I and one for Q.

![drawn core](core_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential input, 0.2 V common mode |
| clk | input | 160 MHz rotation clock |
| rst_n | input | low: the sequencer is held in state 0 (one phase closed); asserted at once, released on clk |
| pd | input | high: power-down (clock gated, every switch open, bias branches cut) |
| iref | input | 10 uA reference current into the pin |
| outp, outn | output | buffered last node of each side, into a 1 pF sampler; outp rises with inp |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| clock | 160 MHz, 100 ps edges, through 50 ohm |
| input | at most 200 mVppd differential at 0.2 V common mode, through 100 ohm a side |
| reference | 10 uA |
| load | the ADC's sampler: a bootstrapped NMOS switch and 1 pF a side, tracking half of each 40 MHz period (see Sampling the output) |

Hold rst_n low while the supply ramps, then release it. The sequencer
reaches its one-hot rotation within six clocks from any state, so a glitch
on clk does not leave it stuck.

## Performance

The table and the curves below come from the CI run of commit 905a8f7, whose
circuits this page describes: `.ci/run` in a clean clone, which runs `signoff
run` whole on signoff/bierot.toml and signoff/core.toml. `make plots` drew the
curves from that run's folders and the model. "Extracted" means the whole
filter with the drawn core extracted (capacitance only) and the other blocks
as SPICE netlists with junction areas and estimated wire loads. "Model" means
the z-domain model with parameters from block simulations at the same corner.
"RTL" and "flow" are the sequencer's Icarus benches and its OpenROAD flow.
Ranges run over the five corners tt, slow_cold, fast_hot, cold_fast_passives
(ss, -40 C, 1.08 V with fast passives) and fast_hot_low_supply (ff, 85 C,
1.08 V with fast passives), unless the row names one corner.

The table is the run's spec/table.md. "Met on the schematic" means met with the drawn core extracted and the other blocks as netlists.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency, from the step response, core extracted | at least 4.6, at most 5.6 | 4.8707 | MHz | slow_cold | 4.8707 | 4.9516 | met on the schematic |
| rejection of a 30 MHz tone relative to the passband | at least 40 | 43.824 | dB | cold_fast_passives | 43.824 | 45.982 | met on the schematic |
| passband peaking, from the step response | at most 0.5 | 0.31877 | dB | fast_hot | 0.21517 | 0.31877 | met on the schematic |
| passband peaking under mismatch, worst of 10 fixed-seed samples | at most 0.5 | 0.27094 | dB | tt sample 10 | 0.2419 | 0.27094 | met on the schematic |
| input-referred offset, untrimmed, sigma of 30 fixed-seed samples | at most 4 | 1.8155 | mV | tt, sigma of 30 samples | 1.8155 | 1.8155 | met on the schematic |
| HD3 of a 1 MHz 200 mVppd tone, on the model | at most -50 | -62.962 | dBc | fast_hot_low_supply | -69.308 | -62.962 | met on the schematic |
| supply power with clocking, sequencer and the 10 uA reference | at most 1.1 | 0.44197 | mW | tt | 0.44197 | 0.44197 | met on the schematic |
| model's -3 dB frequency against the extracted transistors' | at most 3 | 0.65886 | % | tt | 0.65886 | 0.65886 | met on the schematic |
| HD3 of a 1 MHz 200 mVppd tone, on the model | at most -60 | -62.962 | dBc | fast_hot_low_supply | -69.308 | -62.962 | met on the schematic (stretch) |
| input-referred noise, 10 kHz to 5 MHz, from .noise with the switches held: an estimate for a clocked circuit | no limit | 134.37 | uV rms | tt | 113.98 | 136.8 | measured on the schematic (stretch) |
| whole filter from a supply ramp, clock running: 1 MHz passband gain | at least 3, at most 9 | 5.9006 | dB | tt | 5.9006 | 5.9006 | met on the schematic |
| whole filter from a supply ramp, clock running: 1 MHz passband gain | at least 3, at most 9 | 7.6816 | dB | cold_fast_passives | 4.9046 | 7.6816 | met on the schematic |
| phase margin of the transconductor's common-mode feedback loop | at least 45 | 58.511 | deg | fast_hot | 58.511 | 66.181 | met on the schematic |
| self-checking RTL bench of the sequencer against its model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack of the routed sequencer, slow Liberty corner, 5% derate | at least 0 | 0.3462 | ns | tt | 0.3462 | 0.3462 | met |
| worst setup or hold slack of the routed sequencer, fast Liberty corner, 5% derate | at least 0 | 0.1118 | ns | tt | 0.1118 | 0.1118 | met |
| routing and DRC violations left by the stock flow on the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| sinks' lowest drain voltage, n1 CM less 0.12 V, in kT/q (design review DR1, R2.1) | at least 7 | 7.22 | kT/q | cold_fast_passives | 7.22 | 8.3949 | met on the schematic |
| follower current source's headroom with n3 at the top of the node range, 0.38 V | at least 0.18 | 0.23451 | V | slow_cold | 0.23451 | 0.65196 | met on the schematic |
| follower current source's margin past its own knee (98 % of its saturated line) with n3 at the top of the node range, 0.38 V | at least 0.05 | 0.083946 | V | slow_cold | 0.083946 | 0.48751 | met on the schematic |
| share of the pair's signal current that the fold nodes' sinks take (design review R5.1) | at most 5 | 0.73734 | % | fast_hot_low_supply | 0.52765 | 0.73734 | met on the schematic |
| transconductor's closed-loop HD3 over the node range, 1 MHz, 200 mVppd (design review R5.2) | at most -62 | -63.034 | dBc | cold_fast_passives | -70.535 | -63.034 | met on the schematic |
| transconductor's output conductance at n1, a side | at most 8 | 2.7451 | uS | fast_hot_low_supply | 1.3198 | 2.7451 | met on the schematic |
| n1 common mode less vcm_ref in the closed loop (design review R4.3) | at least -3, at most 3 | 1.894 | mV | slow_cold | -1.7575 | 1.894 | met on the schematic |
| whole filter's HD3 on transistors, 1 MHz, 200 mVppd, core extracted | at most -56 | -56.647 | dBc | cold_fast_passives | -63.984 | -56.647 | met on the schematic |
| whole filter's HD3 on the ADC's held samples, 1 MHz, 200 mVppd, core extracted | at most -56 | -56.594 | dBc | cold_fast_passives | -63.542 | -56.594 | met on the schematic |
| HD3 of a 1 MHz 200 mVppd tone, on the model, with 8 dB of margin | at most -58 | -62.962 | dBc | fast_hot_low_supply | -69.308 | -62.962 | met on the schematic |
| model's 30 MHz rejection against the transistors' tone30, absolute difference | at most 1 | 0.74045 | dB | slow_cold | 0.47637 | 0.74045 | met on the schematic |
| model's HD3 against the transistors' continuous output (hd3_transistors), absolute difference | at most 3 | 6.8095 | dB | cold_fast_passives | 1.4157 | 6.8095 | missed on the schematic |
| supply power at tt within the plan's budget | at most 0.45 | 0.44197 | mW | tt | 0.44197 | 0.44197 | met on the schematic |
| phase margin of the cascode boosters' loops, the worse of the two (design review R6.2) | at least 60 | 68.019 | deg | cold_fast_passives | 68.019 | 72.148 | met on the schematic |
| peaking of the current from a fold node into a held n1, up to 60 MHz, over its value at 10 kHz (design review R6.2) | at most 0.3 | 0.26864 | dB | cold_fast_passives | 0.15107 | 0.26864 | met on the schematic |
| fold node less xsd at the held copy's operating point, the larger of the two | at least -5, at most 5 | -0.7899 | mV | cold_fast_passives | -0.7899 | 0.77492 | met on the schematic |
| transconductor's input-referred offset on the core's DC load, sigma of 30 fixed-seed samples (block bench) | at most 2 | 1.6057 | mV | tt, sigma of 30 samples | 1.6057 | 1.6057 | met on the schematic |
| input-referred offset, untrimmed, sigma of 30 fixed-seed samples, within the design's budget (design review R6.1) | at most 2 | 1.8155 | mV | tt, sigma of 30 samples | 1.8155 | 1.8155 | met on the schematic |
| phase margin of the transconductor's common-mode feedback loop, within the design's budget (design review R6.1) | at least 55 | 58.511 | deg | fast_hot | 58.511 | 66.181 | met on the schematic |

The rows from the sinks' room down are the project's own, beyond the
specification. The row missed in this run stands in signoff/pending with its
best figures.

## Curves

The magnitude response at each corner is the model's (lines), with the
transistors' -3 dB frequency and 30 MHz rejection as points from the step and
tone30 benches of the same run (extracted core).

![magnitude](magnitude.png)

The step response is the whole filter's on transistors at tt, with the core
extracted, for a 40 mV differential input step.

![step](step.png)

HD3 against input amplitude is the model's at each corner (lines), with the
transistors' HD3 at 200 mVppd from the function bench (points).

![hd3](hd3.png)

The offset histogram holds the 30 fixed-seed mismatch samples of the offset
bench at tt.

![offset](offset.png)

The aliasing sweep is the model's at tt. A tone at k x 160 MHz +- f reaches
the output at f. It is attenuated by the charge integration over each phase
(a notch at every multiple of 160 MHz), by the input pole and by the filter
itself.

![aliasing](aliasing.png)

## The model against the transistors

The model takes the transconductor's current over input and node voltage,
the sinks' tail included, and its response against frequency, and solves the
charge equations phase by phase. The tone30 and function benches run the
whole filter on transistors and the model at the same corner
(benches/paired_bench.py), so each pair of figures below comes from one
bench of the performance section's run:

| corner | rejection, transistors (dB) | rejection, model (dB) | HD3, transistors' output (dBc) | HD3, held samples (dBc) | HD3, model (dBc) |
|---|---|---|---|---|---|
| tt | 45.13 | 44.44 | -63.98 | -63.54 | -67.01 |
| slow_cold | 45.98 | 45.24 | -62.70 | -62.55 | -69.31 |
| fast_hot | 44.65 | 43.94 | -62.06 | -61.79 | -63.47 |
| cold_fast_passives | 43.82 | 43.35 | -56.65 | -56.59 | -63.46 |
| fast_hot_low_supply | 44.73 | 44.00 | -59.50 | -59.48 | -62.96 |

The model's rejection follows the transistors' within 0.74 dB. Its HD3
follows the transistors' continuous output within 1.4 dB where its row
holds, and misses by 3.02 dB at tt, 6.61 dB at slow_cold, 6.81 dB at cold_fast_passives, 3.46 dB at fast_hot_low_supply. At the cold corners
the transconductor's dynamic response to the 160 MHz node steps adds
distortion that its DC curves cannot carry (notes/model-hd3-cold-corners.md).
That gap is open (signoff/pending). HD3 is worst at cold_fast_passives, where
the node swing is widest and the switches' resistance highest.

## Power-down

With pd high the clock is gated ahead of the ring, en falls and every switch
opens, and the bias cell cuts its branches and pulls the gate lines of the
transconductor's and the follower's PMOS mirrors to vdd. The 10 uA reference
keeps flowing into iref, and the clock buffer ahead of the clock gate keeps
toggling while clk runs. In a transient with the clock running (`signoff sim
signoff/bierot.toml pd_current --samples 0` on commit 905a8f7, schematic
blocks with the drawn core extracted), the supply draws the following besides the 10 uA reference,
averaged over 400 to 600 ns after pd:

| corner | running (uA) | power-down (uA) |
|---|---|---|
| tt | 358 | 5.9 |
| slow_cold | 336 | 5.2 |
| fast_hot | 383 | 7.6 |
| cold_fast_passives | 336 | 5.1 |
| fast_hot_low_supply | 356 | 6.2 |

Without the pull-ups on the mirror lines the figure at tt was 11.6 uA, since
the lines rose only as fast as the diodes' falling current charged them
(notes/bias-pd-mirror-lines.md). Most of what remains is the sequencer's
cells and the phase drivers, which pd leaves powered. Releasing pd restarts
the ring where it stopped.

## Passband gain over corners

The passband gain is Gm Req, less the share of n1's current that the
transconductor's own output conductance takes, times the follower's gain
(0.99). Gm follows the rppd degeneration, and Req = 1/(fr Cr) follows the
cmim rotating capacitors. With fast passives at -40 C (cold_fast_passives)
Gm is 14 % higher and Cr 8 % lower than at tt, so the gain is 1.8 dB higher.
At slow_cold Cr is 8 % higher and Gm 4 % lower, so the gain is 1.0 dB lower.
The table comes from the performance section's run (model bench and function
bench of each corner).

| corner | Gm (uS, model bench) | Cr (fF, model bench) | gain (dB, function bench) |
|---|---|---|---|
| tt | 70.6 | 216 | 5.9 |
| slow_cold | 67.7 | 234 | 4.9 |
| fast_hot | 74.3 | 197 | 7.0 |
| cold_fast_passives | 80.2 | 198 | 7.7 |
| fast_hot_low_supply | 73.6 | 198 | 6.9 |

## The folded transconductor

The input pair drains into two fold nodes, each held by an NMOS sink. An NMOS
cascode carries the signal current from each fold node up to n1, and a
cascoded PMOS source feeds n1 from vdd. The pair's drains therefore no
longer ride on n1, and its source-drain voltage stays at 0.41 V or more at
every corner and crossing, against 0.21 V at ff, 85 C, 1.08 V before the
fold. A booster amplifier on
each cascode's gate holds its fold node at the sink reference's own drain
voltage, so the sinks take under 1 % of the signal current and their mirror
ratio holds. The CMFB trims the sinks and puts n1's common mode within 2 mV
of vcm_ref. The pair, its tails and its degeneration form one group of
devices apart from the sinks, sources and CMFB.

The fold changed the following, at the same rows and benches (the CI run of
commit af5e703 at five corners, with the earlier testbench sampler, against
the CI run of commit 3185436, before the fold, at four):

| quantity | before the fold | folded | from |
|---|---|---|---|
| transconductor HD3, 200 mVppd | -54.3 to -61.9 dBc | -63.0 to -71.2 dBc | schematic, gm_dr1 |
| pair's least source-drain voltage | 0.21 V (ff, 85 C, 1.08 V, make crossings) | 0.42 V | schematic, gm_dr1 |
| whole filter HD3, 200 mVppd | -52.2 to -59.0 dBc | -56.8 to -65.7 dBc | extracted, function |
| output conductance, a side | 6.5 to 7.7 uS | 1.3 to 2.8 uS | schematic, gm_dr1 |
| passband gain | 4.5 to 6.7 dB | 4.9 to 7.7 dB | extracted, function |
| n1 common mode less vcm_ref | 0.5 to 20 mV | -0.8 to 1.6 mV | schematic, gm_dr1 |
| transconductor current | 100 uA | 165 uA | schematic, gm_dr1 |
| power at tt | 0.34 mW | 0.42 mW | extracted, function |
| offset sigma, 30 samples at tt | 1.31 mV | 2.80 mV | extracted, offset |
| noise estimate at tt | 86 uV rms | 149 uV rms | extracted, noise |

The lower output conductance raised the passband gain by 0.4 to 1.0 dB. The
boosters and the PMOS sources add noise at n1, and the sources' and trim
pair's mismatch adds offset: both are the price of the headroom and the
linearity.

Each booster and its cascode form a feedback loop of their own, which the
fold node's capacitance and the input pair's charge feed-through make hard to
hold. The boosters carry 10 uA each with a 60u/1u PMOS input pair, and a
250 fF capacitor in series with 22 kOhm from each booster's output sets the
loop's crossing at 22 to 40 MHz. Their loops keep at least 68 degrees of
margin, and the current from a fold node into n1 peaks by at most 0.27 dB up
to 60 MHz (see the figures below). The boosters' speed sets the whole
filter's HD3 at cold_fast_passives, and the transfer's peaking there bounds
that speed (notes/gm-booster-loop.md).

### Transconductor pins

| pin | function |
|---|---|
| vdd, vss | supply |
| inp, inn | differential input, through the input RC pole |
| ib | the PMOS mirror's diode, fed 10 uA by the bias cell (ib_gm) |
| vcm_ref | reference for the n1 common mode, from the bias cell |
| n1p, n1n | outputs into the first history nodes; n1p rises with inp |
| cmo | the CMFB amplifier's output |
| cmi | the trim pair's gates |
| bop, bon | the boosters' outputs |
| gkp, gkn | the NMOS cascodes' gates |

The top ties cmo to cmi, bop to gkp and bon to gkn. A bench breaks the CMFB
loop between cmo and cmi, and the boosters' loops between their outputs and
the cascodes' gates.

The PMOS mirror unit is 4.8u/2u at 2.5 uA (9.6u/4u where a mirror is long),
and the sink unit 11u/4u at 2.5 uA. The block draws:

| branch | current (uA) |
|---|---|
| mirror diode ib | 10 |
| tails | 2 x 37.5 |
| PMOS sources | 2 x 17.5 |
| boosters | 2 x 10 |
| sink reference | 15 |
| cascode biases (ncas, pcas) | 2.5 + 5 |
| CMFB amplifier | 20 |
| total | 182.5 |

Each fold node carries 55 uA. 19 sink units (47.5 uA) are a fixed mirror
outside the CMFB loop, so the fold nodes' level is set at once after a
supply ramp, and the trim pair takes the rest, about 6 uA. The CMFB's loop
gain comes from its amplifier, not from the trim pair's ratio, because a
large trim pair set most of the offset.

After a supply ramp the sinks' gate line sref (about 10 pF) would charge
from its 15 uA alone. While the sinks are still off, the fold nodes rise
toward vdd, and a small NMOS follower from each fold node charges sref.
Once the sinks conduct, the fold nodes sit under sref and the followers are
off. With the 10 uA reference already flowing when the supply ramp starts,
as in the benches, the output comes up about 200 ns after the ramp starts at
tt, and about 300 ns after it at slow_cold and cold_fast_passives, where the
n1 common mode's slew sets the time (CI run of 905a8f7, schematic blocks
with the core extracted; notes/gm-startup-cold.md). A reference
that rises with the supply must first charge the reference's gate line
(iref), and the output then comes up later.

### Transconductor figures

Schematic of the bias cell and transconductor: `signoff sim
signoff/bierot.toml gm_cmfb bias_dc pd_current gm_dr1 gm_boost --corner
tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0` on
the circuits of this release (commit 905a8f7). The clocked CMFB margin
(cmfb) and the noise estimate (noise, .noise with the switches held) come
from the CI run of 905a8f7.

| figure | tt | slow_cold | fast_hot | cold_fast_passives | fast_hot_low_supply |
|---|---|---|---|---|---|
| Gm (uS) | 70.6 | 67.7 | 74.3 | 80.2 | 73.6 |
| output conductance, a side (uS) | 1.82 | 1.32 | 2.73 | 2.09 | 2.75 |
| fold share (%) | 0.53 | 0.56 | 0.67 | 0.57 | 0.74 |
| closed-loop HD3, 200 mVppd (dBc) | -67.17 | -70.53 | -63.56 | -63.03 | -63.20 |
| n1 CM less vcm_ref (mV) | 0.76 | 1.89 | -1.76 | 1.77 | -0.56 |
| sinks' least drain voltage (kT/q) | 7.97 | 8.39 | 7.80 | 7.22 | 7.58 |
| supply current (uA) | 182.8 | 180.7 | 183.9 | 180.8 | 182.5 |
| CMFB margin, held copy (deg) | 63.1 | 64.7 | 59.7 | 62.4 | 59.7 |
| CMFB margin, clocked core (deg) | 63.3 | 66.2 | 58.5 | 61.3 | 58.5 |
| booster margin (deg) | 72.0 | 72.1 | 68.5 | 68.0 | 68.9 |
| booster crossing (MHz) | 29.1 | 40.4 | 22.5 | 37.4 | 22.2 |
| fold-to-n1 peaking (dB) | 0.151 | 0.220 | 0.203 | 0.269 | 0.195 |
| fold node less xsd (mV) | -0.13 | -0.77 | 0.70 | -0.79 | 0.77 |
| noise estimate (uV rms) | 134.4 | 135.2 | 135.8 | 114.0 | 136.8 |

gm_dr1 loads n1 with the core's DC equivalent (31.25 kOhm across, 2.5 pF a
side) and takes HD3 over the node range. gm_boost holds n1 at the closed
loop's operating point and breaks each booster's loop at its output. cmfb
breaks the CMFB loop in the clocked filter. notes/crossings.md gives the
figures of the earlier transconductor at the crossings of the supply,
temperature and passives ranges; they were not run on these sizes.

The offset over the 30 fixed seeds at tt is 1.61 mV of sigma for the
whole transconductor on the core's DC load (gm_offset, in the CI run of
905a8f7). For one bandwidth slice it is 2.21 mV (`signoff sim signoff/bierot.toml
gm_slice_offset --corner tt --samples 30` on commit 905a8f7). That figure is
an estimate for the bandwidth modes, and no row stands on it yet.

### Bias cell

The bias cell takes iref in a cascoded NMOS reference and mirrors it. It has
no self-biasing loop, so it needs no start-up circuit of its own. A small
detector and a PMOS follower bring the transconductor's gate line ib_gm down
from vdd after a supply ramp, and let go once the mirrors on it conduct.

| pin | function |
|---|---|
| iref | 10 uA into the pin, from a source on vdd |
| pd | high: every branch off, iref dumped to vss, vcm_ref pulled to vss, ib_gm and ib_fol pulled to vdd |
| ib_gm | sinks 10 uA from the transconductor's PMOS diode |
| ib_fol | sinks 10 uA from the follower's PMOS diode |
| vcm_ref | the n1 common mode's reference, at least 0.12 V + 7.1 kT/q at every corner; it drives one gate |

vcm_ref is a constant part, a mirrored 1 uA in 133 kOhm of rppd, plus two
stacked weak-inversion source-follower stages, each adding UT ln 16, so that
the sinks keep their room as the temperature rises. The cell draws 34.5 uA
in operation: iref, the two 10 uA outputs and 4.5 uA in its own branches.
bias_dc (the same runs) reads vcm_ref 0.325, 0.287, 0.362, 0.263 and
0.355 V at tt, slow_cold, fast_hot, cold_fast_passives and
fast_hot_low_supply.

## Sampling the output

Each rotation step moves the outputs about 0.9 to 2 ns after clk's rising
edge, when the phases change, and the follower then settles for the rest of
the 6.25 ns period. The ADC's sampler should hold about 0.5 ns after a rising
edge of clk: the output has then settled on the last step and the phases have
not yet moved.

The figures in this section come from two runs at the five corners. The
function bench ran the whole filter with the drawn core extracted and the
other blocks as schematics, in the CI run of 905a8f7. The sampler bench
(benches/blocks/sampler.sp) ran the follower and the testbench's sampler as
schematics (`signoff sim signoff/bierot.toml sampler --corner
tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0 -j 1
--out build/sampler/blk_final3`), an earlier run that was not repeated on
this commit.

### Output range

The outputs' common mode follows the follower's shift, which is largest when
cold. For a full-scale 1 MHz tone (200 mVppd at the input) the function bench
read:

| corner | common mode (V) | lowest output (V) | highest output (V) |
|---|---|---|---|
| tt | 0.708 | 0.567 | 0.809 |
| slow_cold | 0.754 | 0.632 | 0.845 |
| fast_hot | 0.649 | 0.495 | 0.765 |
| cold_fast_passives | 0.731 | 0.577 | 0.854 |
| fast_hot_low_supply | 0.642 | 0.495 | 0.756 |

Over every corner the outputs stay between 0.49 V and 0.85 V, and their
common mode between 0.64 V and 0.75 V. The ADC's input must accept this range
at every supply from 1.08 V.

### The ADC's input switch

At 1.08 V and -40 C the thresholds of an NMOS and a PMOS add up to more than
the supply, so a transmission gate barely conducts at the outputs' level.
A gate of a 2 um NMOS and a 4 um PMOS has a Ron of 1.25 kOhm at the top of the
range and 14.2 kOhm at the bottom at slow_cold, and its held samples then
carry an HD3 of -38.3 dBc (the sampler bench with that gate in place of the
switch, schematic). You should use a bootstrapped switch, or any switch that
meets these figures over 0.45 to 0.9 V at every corner:

| quantity | requirement |
|---|---|
| Ron | at most 0.8 kOhm |
| change of Ron over the range | at most 50 % |
| hold capacitor | 1 pF a side |
| track time | 12.5 ns of each 25 ns |
| hold edge | 0.5 ns after a rising edge of clk |

The requirement is what the testbench's sampler (benches/sampler.spice) gives,
and no weaker switch was run through the whole filter. It is a 3 um NMOS whose
gate is lifted by a 0.12 pF bootstrap capacitor while it tracks. The sampler
bench drives it from a follower swept over the node range by a 1 MHz tone:

| corner | Ron at 0.45 V (kOhm) | Ron at 0.9 V (kOhm) | largest held error (mV) | kick on the output (mV) |
|---|---|---|---|---|
| tt | 0.34 | 0.42 | 0.63 | 43 |
| slow_cold | 0.48 | 0.67 | 0.98 | 34 |
| fast_hot | 0.30 | 0.34 | 0.53 | 44 |
| cold_fast_passives | 0.55 | 0.80 | 0.97 | 32 |
| fast_hot_low_supply | 0.43 | 0.54 | 0.72 | 37 |

Ron rises steadily with the level, so its largest value is at 0.9 V. The held
error is the held differential sample less the output at its hold edge. The
kick is the largest difference between the loaded output and that of a
follower into a plain 1 pF. It is a spike shorter than 0.5 ns at the start of
tracking, when the switch draws the bootstrap capacitor's charge from the
output, and at tt it has decayed to a few millivolts within 3 ns (the same
bench with its waveforms written), well before the hold edge. A larger switch
kicks harder: with a 5 um switch and 0.4 pF the kick reached 72 mV, and the
whole filter's continuous HD3 at tt fell from -64.4 to -63.5 dBc (`signoff
sim signoff/bierot.toml function --corner tt,slow_cold --samples 0 -j 2 --out
build/sampler/fn1`, core extracted).

### Held samples

The function bench reads the held differential samples once per 25 ns frame
over 1 us of a 1 MHz 200 mVppd tone, 0.5 ns after the hold edge, and takes
their HD3 by a DFT over the frames. The continuous HD3 is read on the outputs
themselves. It also reads the held sample's error against the step's settled
value for every place of the hold edge (rms, the testbench's sampler
included). The step's time leaves out the clock period in which the sampler
starts to track, whose kick is steeper than the step. The columns are the
function bench's own figures in that run:

| corner | HD3, held (dBc) | HD3, continuous (dBc) | step after clk's rising edge (ns) | error, hold at 0 ns (mV) | at 0.5 ns (mV) | at 1 ns (mV) | at 2 ns (mV) | at 6 ns (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | -63.5 | -64.0 | 1.26 | 0.09 | 0.02 | 0.23 | 3.72 | 0.15 |
| slow_cold | -62.5 | -62.7 | 2.01 | 0.22 | 0.07 | 0.09 | 0.45 | 0.31 |
| fast_hot | -61.8 | -62.1 | 0.91 | 0.06 | 0.04 | 6.13 | 3.45 | 0.12 |
| cold_fast_passives | -56.6 | -56.6 | 1.99 | 0.23 | 0.07 | 0.11 | 6.58 | 0.33 |
| fast_hot_low_supply | -59.5 | -59.5 | 1.26 | 0.13 | 0.01 | 0.27 | 4.33 | 0.21 |

The held samples follow the continuous output within 0.5 dB at every corner.
Both are worst at cold_fast_passives, 0.6 dB inside the -56 dBc limit. A hold
edge later than 0.8 ns after the rising edge can fall into a step at fast_hot,
where the error reaches 6.1 mV, and at 2 ns it is 3.5 to 6.6 mV at every
corner but slow_cold, whose step comes at 2.0 ns. For scale, the output swings about 200 mV peak, differential, at tt.

## Changes from the ideal architecture

The specification describes the ideal filter with four rotating 200 fF
capacitors per side, C1 = C2 = 1 pF, C3 = 2 C1 C2 / (C1 + C2), a 6 dB
passband gain and nodes at 0.2 V common mode. The built filter departs from it
as follows.

- **Six rotating capacitors and a six-state ring.** Three rotating capacitors
  per side, six in all, move one position per clock through n1p, n2p, n3p,
  n1n, n2n, n3n. A capacitor that leaves n3 of one side arrives at n1 of the
  other, and that crossing is the inversion. A fourth, idle position per side
  would add a period of loop delay, which costs about 1.5 dB of 30 MHz
  rejection at equal peaking. The sequencer is a six-state one-hot ring
  (s0 refilled with the NOR of s0 to s4) rather than the four-state counter
  that the specification names.
- **Node common mode rising with temperature.** The sinks' current falls
  exponentially as their drain voltage nears zero, which is odd in the swing
  and would give HD3 near -30 dBc at 0.2 V common mode. The bias cell makes
  vcm_ref a constant part from an rppd plus two PTAT steps, at least
  0.12 V + 7 kT/q at every corner, so the lowest excursion stays over 7 kT/q
  above ground at every temperature. vcm_ref reads 0.263 to 0.362 V over the
  corners (`signoff sim signoff/bierot.toml bias_dc`, schematic).
- **The loss on n1 and the ratio re-centre.** The transconductor's output
  conductance loads n1 beside Req and damps the first pole. With the folded
  transconductor it is 1.3 to 2.8 uS a side. The capacitors were re-centred
  by ratio, not scaled together, because what rides on each rotating
  capacitor does not scale: C1, C2 and C3 are 24, 5 and 5 units of one
  7.7 um cmim (about 2.16, 0.45 and 0.45 pF drawn), and Cr is 2 units.
- **Folded transconductor with split sinks.** The pair folds into NMOS-sunk
  nodes (see the section above). 30 uA of each fold node's 55 uA is a fixed
  mirror outside the common-mode loop, and about 24 uA is a trim pair driven
  by the CMFB. The fixed share sets the common mode at once after a supply
  ramp.
- **Minimum PMOS switches.** The nodes sit below 0.5 V, where only the NMOS
  of each transmission gate conducts. The PMOS half is kept at minimum size,
  with its well on vdd, to balance the NMOS's charge injection.
- **Input RC pole.** A 5 kOhm rppd per side and a differential cmim put a
  pole near 25 MHz ahead of the pair. It adds 3.9 dB of 30 MHz rejection at
  tt (`python3 -m model response --c1 2.558e-12 --c2 0.578e-12 --c3
  0.623e-12 --cr 215.8e-15 --gout 6.46e-6`, with and without `--pole
  24.8e6`: 40.0 against 43.9 dB).

## Plate parasitics

The core is drawn with common-centroid unit capacitors and dummies
(layout/core.py) and extracted with capacitance only. At tt the core bench
(`signoff sim signoff/core.toml core --corner tt`, with and without
`--schematic`) reads the nodes' effective capacitances with every switch
open:

| node | schematic (fF) | extracted (fF) | added (fF) |
|---|---|---|---|
| C1 (with the transconductor's 189 fF) | 2371 | 2564 | 193 |
| C2 | 469 | 578 | 109 |
| C3 | 513 | 623 | 110 |
| each Cr | 198.6 | 215.5 to 216.3 | 17 |

The plate and wiring parasitics move the core's own corner from 5.28 to
5.11 MHz (-3.2 %). The capacitor counts were set on the extracted core, so the
whole filter's corner sits near 5.0 MHz with them.

## Verification

Every figure on this page comes from one run of the project's CI, named in
the performance section, unless its text names another command (the
sampling section and the folded transconductor's comparison name theirs). The
whole-filter rows run with the drawn core extracted (capacitance only) and
the other blocks as their SPICE netlists with junction areas and estimated
wire loads. Model figures come from the z-domain model (model/), whose
parameters the model bench takes from block simulations at the same corner:
the extracted core's node and rotating capacitances with every switch open,
the transconductor's current over input and node voltage, its input pole,
the switches' resistance and the follower's transfer curve. The curves are
made by `make plots` (doc/plots.py) from that run's folders and the model.
