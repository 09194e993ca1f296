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

The table below comes from the CI run of commit 3e08748, whose circuits this page
describes. The curves and the other figures of this section come from the CI
run of commit da3b710, whose decks ran at trtol 7 and whose bias cell had no
pull-ups on its mirror lines. Each is `.ci/run` in a clean clone, which runs `signoff run` whole on
signoff/bierot.toml and signoff/core.toml. `make plots` drew the curves from
the da3b710 run's folders and the model. "Extracted" means the whole filter with the
drawn core extracted (capacitance only) and the other blocks as SPICE
netlists with junction areas and estimated wire loads. "Model" means the
z-domain model with parameters from block simulations at the same corner.
"RTL" and "flow" are the sequencer's Icarus benches and its OpenROAD flow.
Ranges run over the five corners tt, slow_cold, fast_hot, cold_fast_passives
(ss, -40 C, 1.08 V with fast passives) and fast_hot_low_supply (ff, 85 C,
1.08 V with fast passives), unless the row names one corner.

The table is the run's spec/table.md. "Met on the schematic" means met with the drawn core extracted and the other blocks as netlists.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency, from the step response, core extracted | at least 4.6, at most 5.6 | 4.9404 | MHz | slow_cold | 4.9404 | 5.017 | met on the schematic |
| rejection of a 30 MHz tone relative to the passband | at least 40 | 41.025 | dB | fast_hot | 41.025 | 44.347 | met on the schematic |
| passband peaking, from the step response | at most 0.5 | 0.32071 | dB | cold_fast_passives | 0.2748 | 0.32071 | met on the schematic |
| passband peaking under mismatch, worst of 10 fixed-seed samples | at most 0.5 | 0.29495 | dB | tt sample 10 | 0.26703 | 0.29495 | met on the schematic |
| input-referred offset, untrimmed, sigma of 30 fixed-seed samples | at most 4 | 3.2869 | mV | tt, sigma of 30 samples | 3.2869 | 3.2869 | met on the schematic |
| HD3 of a 1 MHz 200 mVppd tone, on the model | at most -50 | -63.372 | dBc | cold_fast_passives | -69.153 | -63.372 | met on the schematic |
| supply power with clocking, sequencer and the 10 uA reference | at most 1.1 | 0.42026 | mW | tt | 0.42026 | 0.42026 | met on the schematic |
| model's -3 dB frequency against the extracted transistors' | at most 3 | 0.89165 | % | tt | 0.89165 | 0.89165 | met on the schematic |
| HD3 of a 1 MHz 200 mVppd tone, on the model | at most -60 | -63.372 | dBc | cold_fast_passives | -69.153 | -63.372 | met on the schematic (stretch) |
| input-referred noise, 10 kHz to 5 MHz, from .noise with the switches held: an estimate for a clocked circuit | no limit | 148.78 | uV rms | tt | 124.69 | 154.39 | measured on the schematic (stretch) |
| whole filter from a supply ramp, clock running: 1 MHz passband gain | at least 3, at most 9 | 5.9341 | dB | tt | 5.9341 | 5.9341 | met on the schematic |
| whole filter from a supply ramp, clock running: 1 MHz passband gain | at least 3, at most 9 | 7.7304 | dB | cold_fast_passives | 4.9657 | 7.7304 | met on the schematic |
| phase margin of the transconductor's common-mode feedback loop | at least 45 | 57.952 | deg | fast_hot | 57.952 | 70.021 | met on the schematic |
| self-checking RTL bench of the sequencer against its model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack of the routed sequencer, slow Liberty corner, 5% derate | at least 0 | 0.3462 | ns | tt | 0.3462 | 0.3462 | met |
| worst setup or hold slack of the routed sequencer, fast Liberty corner, 5% derate | at least 0 | 0.1118 | ns | tt | 0.1118 | 0.1118 | met |
| routing and DRC violations left by the stock flow on the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| sinks' lowest drain voltage, n1 CM less 0.12 V, in kT/q (design review DR1, R2.1) | at least 7 | 7.1778 | kT/q | cold_fast_passives | 7.1778 | 8.362 | met on the schematic |
| follower current source's headroom with n3 at the top of the node range, 0.38 V | at least 0.18 | 0.23451 | V | slow_cold | 0.23451 | 0.65196 | met on the schematic |
| follower current source's margin past its own knee (98 % of its saturated line) with n3 at the top of the node range, 0.38 V | at least 0.05 | 0.083946 | V | slow_cold | 0.083946 | 0.48751 | met on the schematic |
| share of the pair's signal current that the fold nodes' sinks take (design review R5.1) | at most 5 | 0.74824 | % | fast_hot_low_supply | 0.51331 | 0.74824 | met on the schematic |
| transconductor's closed-loop HD3 over the node range, 1 MHz, 200 mVppd (design review R5.2) | at most -62 | -62.959 | dBc | cold_fast_passives | -71.229 | -62.959 | met on the schematic |
| transconductor's output conductance at n1, a side | at most 8 | 2.7531 | uS | fast_hot_low_supply | 1.3108 | 2.7531 | met on the schematic |
| n1 common mode less vcm_ref in the closed loop (design review R4.3) | at least -3, at most 3 | 1.6128 | mV | tt | -0.76383 | 1.6128 | met on the schematic |
| whole filter's HD3 on transistors, 1 MHz, 200 mVppd, core extracted | at most -56 | -56.625 | dBc | cold_fast_passives | -64.393 | -56.625 | met on the schematic |
| whole filter's HD3 on the ADC's held samples, 1 MHz, 200 mVppd, core extracted | at most -56 | -56.591 | dBc | cold_fast_passives | -63.925 | -56.591 | met on the schematic |
| HD3 of a 1 MHz 200 mVppd tone, on the model, with 8 dB of margin | at most -58 | -63.372 | dBc | cold_fast_passives | -69.153 | -63.372 | met on the schematic |
| model's 30 MHz rejection against the transistors' tone30, absolute difference | at most 1 | 1.0909 | dB | fast_hot_low_supply | 0.23925 | 1.0909 | missed on the schematic |
| model's HD3 against the transistors' continuous output (hd3_transistors), absolute difference | at most 3 | 6.7469 | dB | cold_fast_passives | 0.94567 | 6.7469 | missed on the schematic |
| supply power at tt within the plan's budget | at most 0.45 | 0.42026 | mW | tt | 0.42026 | 0.42026 | met on the schematic |

The rows from the sinks' room down are the project's own, beyond the
specification. The rows missed in this run stand in signoff/pending with
their best figures. The offset's 30 samples read 3.29 mV here against 2.78 mV
in the run of da3b710: the two devices added to the bias cell, which the decks
instance first, move every later device's mismatch draw, so the seeds draw
other samples (not checked further).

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
| tt | 42.86 | 42.16 | -64.44 | -64.05 | -66.88 |
| slow_cold | 44.34 | 43.86 | -63.37 | -63.24 | -69.15 |
| fast_hot | 41.03 | 39.98 | -62.97 | -62.61 | -64.06 |
| cold_fast_passives | 42.33 | 42.09 | -56.60 | -56.60 | -63.37 |
| fast_hot_low_supply | 41.06 | 39.98 | -60.30 | -60.21 | -63.47 |

The model's rejection follows the transistors' within 1.09 dB. Its HD3
follows the transistors' continuous output within 2.4 dB where its row
holds, and misses by 5.79 dB at slow_cold, 6.77 dB at cold_fast_passives, 3.16 dB at fast_hot_low_supply. At the cold corners the transconductor's
dynamic response to the 160 MHz node steps adds distortion that its DC curves
cannot carry (notes/model-hd3-cold-corners.md).
That gap is open (signoff/pending). HD3 is worst at cold_fast_passives, where
the node swing is widest and the switches' resistance highest.

## Power-down

With pd high the clock is gated ahead of the ring, en falls and every switch
opens, and the bias cell cuts its branches and pulls the gate lines of the
transconductor's and the follower's PMOS mirrors to vdd. The 10 uA reference
keeps flowing into iref, and the clock buffer ahead of the clock gate keeps
toggling while clk runs. In a transient with the clock running (`signoff sim
signoff/bierot.toml pd_current --samples 0`, schematic blocks with the drawn
core extracted), the supply draws the following besides the 10 uA reference,
averaged over 400 to 600 ns after pd:

| corner | running (uA) | power-down (uA) |
|---|---|---|
| tt | 340 | 5.8 |
| slow_cold | 326 | 5.1 |
| fast_hot | 359 | 7.4 |
| cold_fast_passives | 325 | 5.1 |
| fast_hot_low_supply | 337 | 6.0 |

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

| corner | Gm (uS, model bench) | Cr (fF, model bench) | gain (dB, function bench) |
|---|---|---|---|
| tt | 70.8 | 216 | 5.9 |
| slow_cold | 68.1 | 234 | 4.9 |
| fast_hot | 74.5 | 197 | 7.0 |
| cold_fast_passives | 80.6 | 198 | 7.7 |
| fast_hot_low_supply | 73.9 | 198 | 6.9 |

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

Each booster and its cascode form a feedback loop of their own. The design
review measured their phase margin on the transconductor's held copy at 14
to 21 degrees at tt, fast_hot and fast_hot_low_supply, with the current from
the fold node to n1 peaking by up to 7.4 dB near 40 MHz. The boosters are not
resized yet (signoff/pending). The peaking shows in the transconductor's
response against frequency, which the model now takes: Gm rises by 2.7 to
10.8 dB over its low-frequency value at 40 to 60 MHz over the corners (the
model bench's held copy, notes/model-gm-frequency.md), and it costs the
filter 30 MHz rejection at the hot corners.

### Transconductor and bias cell

The transconductor's Gm is 1/(n RS + 2/gm) a side, where RS is the 10.4 kOhm
rppd degeneration and gm the input pair's. RS makes up most of 1/Gm, so Gm
follows rppd. The block draws 165 uA: 10 uA in its bias diode, 37.5 uA in each
tail, 17.5 uA in each PMOS source, 5 uA in each booster, 10 uA in the sink
reference, 2.5 uA in each cascode bias and 20 uA in the CMFB. Its PMOS mirror
unit is w=4.8u l=2u at 2.5 uA, its sink unit w=11u l=4u at 2.5 uA.

| corner | Gm (uS) | closed-loop HD3, 200 mVppd (dBc) | output conductance (uS, a side) |
|---|---|---|---|
| tt | 70.8 | -67.9 | 1.83 |
| slow_cold | 68.1 | -71.2 | 1.31 |
| fast_hot | 74.5 | -64.9 | 2.74 |
| cold_fast_passives | 80.6 | -63.0 | 2.08 |
| fast_hot_low_supply | 73.9 | -64.4 | 2.75 |

These come from `signoff sim signoff/bierot.toml gm_dr1 gm_cmfb bias_dc
pd_current cmfb noise --corner
tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0` on
the schematic blocks with the drawn core extracted, on the circuits of this
release. Over the same runs the sinks take 0.51 to 0.75 % of the signal
current, n1's common mode lies within 1.7 mV of vcm_ref and the CMFB's margin
is 58 to 70 degrees. notes/crossings.md gives the figures at the crossings of
the supply, temperature and passives ranges.

The bias cell takes the 10 uA at iref into a cascoded NMOS reference and
mirrors it, with no self-biasing and so no start-up state. It sinks 10 uA from
the transconductor's PMOS diode (ib_gm) and 10 uA from the follower's (ib_fol),
and draws 34 uA in all, iref included. vcm_ref, the common mode that the CMFB
holds n1 on, is a constant part from a mirrored current in rppd plus two
weak-inversion stages that add kT/q ln N each, so that the sinks keep their
room as the temperature rises. It reads 0.325, 0.287, 0.362, 0.263 and 0.355 V at tt,
slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply (bias_dc, the
same runs). With pd high every branch is off, the
reference current is dumped to vss and vcm_ref is pulled to vss.

## Sampling the output

Each rotation step moves the outputs about 0.9 to 2 ns after clk's rising
edge, when the phases change, and the follower then settles for the rest of
the 6.25 ns period. The ADC's sampler should hold about 0.5 ns after a rising
edge of clk: the output has then settled on the last step and the phases have
not yet moved.

The figures in this section come from two runs at the five corners. The
function bench ran the whole filter with the drawn core extracted and the
other blocks as schematics (`signoff sim signoff/bierot.toml function
--corner cold_fast_passives,slow_cold,tt,fast_hot,fast_hot_low_supply
--samples 0 -j 2 --out build/sampler/fn2`). The sampler bench
(benches/blocks/sampler.sp) ran the follower and the testbench's sampler as
schematics (`signoff sim signoff/bierot.toml sampler --corner
tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0 -j 1
--out build/sampler/blk_final3`).

### Output range

The outputs' common mode follows the follower's shift, which is largest when
cold. For a full-scale 1 MHz tone (200 mVppd at the input) the function bench
read:

| corner | common mode (V) | lowest output (V) | highest output (V) |
|---|---|---|---|
| tt | 0.709 | 0.566 | 0.811 |
| slow_cold | 0.753 | 0.629 | 0.844 |
| fast_hot | 0.650 | 0.492 | 0.767 |
| cold_fast_passives | 0.730 | 0.575 | 0.854 |
| fast_hot_low_supply | 0.643 | 0.494 | 0.758 |

Over every corner the outputs stay between 0.49 V and 0.86 V, and their
common mode between 0.64 V and 0.76 V. The ADC's input must accept this range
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
starts to track, whose kick is steeper than the step. These columns come from
the post script run again on the same data, after that change (`python3
benches/function_post.py --data function.dat --window 0.8e-6 1.8e-6 --freq 1e6
--track 0.5e-9 13.0e-9` with SIGNOFF_DIR set to each corner's run folder):

| corner | HD3, held (dBc) | HD3, continuous (dBc) | step after clk's rising edge (ns) | error, hold at 0 ns (mV) | at 0.5 ns (mV) | at 1 ns (mV) | at 2 ns (mV) | at 6 ns (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | -64.1 | -64.4 | 1.24 | 0.09 | 0.02 | 0.23 | 3.70 | 0.15 |
| slow_cold | -63.2 | -63.4 | 1.99 | 0.22 | 0.07 | 0.09 | 4.89 | 0.31 |
| fast_hot | -62.6 | -63.0 | 0.89 | 0.06 | 0.04 | 6.07 | 3.44 | 0.12 |
| cold_fast_passives | -56.6 | -56.6 | 1.94 | 0.23 | 0.07 | 0.11 | 6.54 | 0.33 |
| fast_hot_low_supply | -60.2 | -60.3 | 1.24 | 0.13 | 0.01 | 0.27 | 4.31 | 0.21 |

The held samples follow the continuous output within 0.4 dB at every corner.
Both are worst at cold_fast_passives, 0.6 dB inside the -56 dBc limit. A hold
edge later than 0.8 ns after the rising edge can fall into a step at fast_hot,
where the error reaches 6.1 mV, and at 2 ns it is 3.4 to 6.5 mV at every
corner. For scale, the output swings about 200 mV peak, differential, at tt.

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
