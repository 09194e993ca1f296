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
| load | the ADC's sampler: a transmission gate and 1 pF a side, tracking half of each 40 MHz period |

Hold rst_n low while the supply ramps, then release it. The sequencer
reaches its one-hot rotation within six clocks from any state, so a glitch
on clk does not leave it stuck.

## Performance

The figures below come from the CI run of the commit that carries this page:
`.ci/run` in a clean clone, which runs `signoff run` whole on
signoff/bierot.toml and signoff/core.toml. `make plots` drew the curves from
that run's folders and the model. "Extracted" means the whole filter with the
drawn core extracted (capacitance only) and the other blocks as SPICE
netlists with junction areas and estimated wire loads. "Model" means the
z-domain model with parameters from block simulations at the same corner.
"RTL" and "flow" are the sequencer's Icarus benches and its OpenROAD flow.
Ranges run over the four corners tt, slow_cold, fast_hot and
cold_fast_passives (ss, -40 C, 1.08 V with fast passives), unless the row
names one corner.

| quantity | limit | result | from |
|---|---|---|---|
| -3 dB frequency | 4.6 to 5.6 MHz | 4.99 to 5.08 MHz | extracted, step |
| rejection at 30 MHz, re passband | at least 40 dB | 43.0 to 44.7 dB | extracted, tone30 |
| passband peaking | at most 0.5 dB | 0.19 to 0.22 dB | extracted, step |
| peaking under mismatch, 10 samples at tt | at most 0.5 dB | 0.21 dB worst | extracted, step |
| input-referred offset sigma, 30 samples at tt | at most 4 mV | 1.31 mV | extracted, offset |
| HD3, 1 MHz, 200 mVppd | at most -50 dBc | -60.2 to -52.5 dBc | model |
| HD3 stretch aim | at most -60 dBc | missed at three corners (-52.5 dBc worst) | model |
| power at tt, clock, sequencer and reference included | at most 1.1 mW | 0.34 mW | extracted, function |
| model's -3 dB frequency against the transistors', tt | within 3 % | 0.18 % (5.002 against 4.993 MHz) | model and extracted |
| passband gain at 1 MHz | 3 to 9 dB | 4.5 to 6.7 dB | extracted, function |
| CMFB phase margin | at least 45 deg | 65.4 to 67.3 deg | extracted, cmfb |
| input-referred noise, 10 kHz to 5 MHz (an estimate from .noise, switches held) | none | 72 to 88 uV rms | extracted, noise |
| sequencer bench failures | 0 | 0 | RTL |
| sequencer outputs unknown after reset | 0 | 0 | RTL |
| sequencer slack, slow and fast Liberty, 5 % derate | at least 0 | 0.346 ns and 0.112 ns | flow |
| routing and DRC violations of the sequencer block | 0 | 0 | flow |
| sinks' lowest drain voltage | at least 7 kT/q | 7.13 to 7.97 kT/q | schematic, gm_dr1 |
| follower source headroom, n3 at 0.38 V | at least 0.18 V | 0.23 to 0.65 V | schematic, follower_dc |
| -3 dB frequency of the core alone | 4.6 to 5.6 MHz | 5.09 to 5.12 MHz | extracted core, core bench |

The supply power is 0.29 to 0.40 mW over the corners (function bench). The
one case listed as unmet lies outside the sign-off's corners: at ff, 85 C and
1.08 V the whole filter's transistor HD3 is -49.8 dBc and the model's
-50.3 dBc, against -50 (notes/crossings.md).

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

## HD3: model and transistors

The model takes the transconductor's current over input and node voltage,
the sinks' tail included, and solves the charge equations phase by phase. Its
HD3 follows the transistors' within 1.2 dB at every corner (1 MHz,
200 mVppd, the same run):

| corner | model (dBc) | transistors, function bench (dBc) |
|---|---|---|
| tt | -58.2 | -58.0 |
| slow_cold | -60.2 | -59.0 |
| fast_hot | -52.5 | -52.2 |
| cold_fast_passives | -56.3 | -55.1 |

HD3 is worst when hot, where the node common mode is highest and the PMOS
pair has the least source-drain voltage at the top of the swing.

## Power-down

With pd high the clock is gated ahead of the ring, en falls and every switch
opens, and the bias cell cuts its branches. The 10 uA reference keeps
flowing into iref, and the clock buffer ahead of the clock gate keeps
toggling while clk runs. In a transient at tt with the clock running
(`signoff sim signoff/bierot.toml pd_current --corner tt`, schematic blocks
with the extracted core), the supply draws 8.7 uA besides the 10 uA
reference in power-down, against 274 uA running. Releasing pd restarts the
ring where it stopped.

## Passband gain over corners

The passband gain is Gm Req, less the share of n1's current that the
transconductor's own output conductance takes, times the follower's gain
(0.99). Gm follows the rppd degeneration and the pair's own transconductance,
and Req = 1/(fr Cr) follows the cmim rotating capacitors. With fast passives
at -40 C (cold_fast_passives) Gm is 14 % higher and Cr 8 % lower than at tt,
so the gain is 1.6 dB higher. At slow_cold Cr is 8 % higher while the cold
pair holds Gm, so the gain is 0.6 dB lower.

| corner | Gm (uS, model bench) | Cr (fF, model bench) | gain (dB, function bench) |
|---|---|---|---|
| tt | 68.6 | 216 | 5.1 |
| slow_cold | 69.5 | 234 | 4.5 |
| fast_hot | 68.8 | 197 | 5.7 |
| cold_fast_passives | 77.9 | 198 | 6.7 |

The gain is under the ideal 6 dB at tt because the transconductor's output
conductance shares n1's current with Req, and Gm was not raised to win it
back, since that would cost HD3.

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
  vcm_ref = 0.12 V + 7 kT/q, so the lowest excursion stays 7 kT/q above
  ground at every temperature. The nodes sit at 0.26 to 0.34 V (model bench,
  vcm_v).
- **The loss on n1 and the ratio re-centre.** The transconductor's output
  conductance loads n1 beside Req and damps the first pole. With the sinks
  under a cascode it is 6.5 to 7.7 uS a side. The capacitors were re-centred
  by ratio, not scaled together, because what rides on each rotating
  capacitor does not scale: C1, C2 and C3 are 24, 5 and 5 units of one
  7.7 um cmim (about 2.16, 0.45 and 0.45 pF drawn), and Cr is 2 units.
- **Split sinks.** About 24 uA of each side's 30 uA sink current is a fixed
  mirror outside the common-mode loop, and about 6 uA is a trim pair driven
  by the CMFB. The fixed share sets the common mode at once after a supply
  ramp, and the trim keeps the CMFB's node light, so the loop has 65 to 67
  degrees of phase margin.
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
the performance section, unless its text names another command. The
whole-filter rows run with the drawn core extracted (capacitance only) and
the other blocks as their SPICE netlists with junction areas and estimated
wire loads. Model figures come from the z-domain model (model/), whose
parameters the model bench takes from block simulations at the same corner:
the extracted core's node and rotating capacitances with every switch open,
the transconductor's current over input and node voltage, its input pole,
the switches' resistance and the follower's transfer curve. The curves are
made by `make plots` (doc/plots.py) from that run's folders and the model.
