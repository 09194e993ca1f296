# Model HD3 optimistic at the cold corners

Symptom: the model reads HD3 of -69.2 and -63.4 dBc at slow_cold and
cold_fast_passives, where the transistors' continuous output reads -63.9 and
-56.8 dBc (function.hd3_dbc). The row hd3_agreement (within 3 dB at every
corner) misses there. Figures: `signoff sim signoff/bierot.toml function
--corner slow_cold,cold_fast_passives,tt --samples 0 -j 2 --out
build/model/function3` (schematic blocks, core extracted) and `signoff sim
signoff/bierot.toml model --corner cold_fast_passives,slow_cold --samples 0
--out build/model/m1` (model).

## Where the distortion enters

benches/function.sp now saves n1 and n3. Each node, read once a clock period
1.8 ns after the clock edge (just before the phase steps), against the
model's node values at the end of each phase (harmonics over 0.8 to 1.8 us):

| node, HD3 (dBc) | slow_cold, transistors | slow_cold, model | cold_fast_passives, transistors | cold_fast_passives, model |
|---|---|---|---|---|
| n1 | -69.4 | -69.3 | -58.5 | -63.3 |
| n3 | -65.2 | -70.4 | -58.0 | -64.4 |
| output | -64.1 | -69.1 | -56.9 | -63.4 |

The amplitudes agree within 1.2 % (n1 184.5 against 183.7 mV at slow_cold),
and the n1 common mode is the model bench's vcm within 0.3 mV, so the gap is
a distortion term and not a shift of the operating point.

## Terms tried, one at a time

1. Charge that the core switches move as they open (channel charge and
   feedthrough). A deck ran phase 0 of the extracted core once with every node
   and capacitor started at the same voltage, over -0.3 V to vdd + 0.3 V, at
   slow_cold: the capacitor loses 4.7 mV at the common mode (2.7 fC of channel
   charge, split about evenly), falling to 3.8 mV at +0.12 V. Its odd part put
   into the model's sharing step moved the model's HD3 from -69.2 to
   -69.9 dBc, away from the transistors. Not kept.
2. The core, follower and sampler alone. The extracted core with bench phase
   sources and the follower, n1 forced by a clean 1 MHz tone of the closed
   loop's amplitude (92 mV a side), at slow_cold: n3 reads -80 to -82 dBc and
   the output -74 to -79 dBc with the ADC sampler of benches/common.spice
   (n3 -79 to -80, output -73 to -78 dBc with a plain 1 pF load), depending
   on where in the clock period it is read; the model with n1 forced the same way
   reads -138 dBc at n3 and -87 dBc at the output. These terms are real but
   each is 10 to 15 dB under the model's own HD3.
3. The transconductor along the filter's own n1 trajectory. Its held copy
   (bias cell and transconductor, CMFB closed) was driven by the function
   bench's input tone with n1p and n1n forced to the saved transistor
   waveforms. Per clock period, the third harmonic of its output current is
   2.33 nA at slow_cold and 6.82 nA at cold_fast_passives, where the model's
   DC surface gives 2.05 and 4.71 nA at the same input-pole voltage and node
   voltages. The difference, 0.74 and 3.98 nA (-79 and -66 dB against the
   6.7 and 7.8 uA fundamental), is the transconductor's dynamic response to the
   node's sharing steps: low-pass filtering the node difference before the DC
   surface (0.2 to 4 ns) leaves the surface's figure unchanged, and the n1
   common mode's 2 MHz ripple is 0.04 mV.

Cause, as far as isolated: no single term. At cold_fast_passives the
transconductor's dynamic response to the 160 MHz node steps dominates (its
cascodes keep 3 kT/q at the bottom of the swing); at slow_cold three terms of
-75 to -80 dB each (the transconductor's dynamic part, the switches' charge and
the follower with the sampler) add nearly in phase to the model's -70 dBc.

Not mended: the model takes the transconductor's DC surface and a
linear Gm(f). A term for the first cause needs the held copy run along the
model's own node trajectory with the residual charge per phase fed back into
the transient, which is not built. The scratch decks of these runs were kept
under build/ only.

## The paired function bench

`signoff sim signoff/bierot.toml function --corner slow_cold,cold_fast_passives,tt
--samples 0 -j 1` and the same at fast_hot and fast_hot_low_supply (transistors: schematic blocks,
core extracted; model from the same corner's block simulations):

| corner | transistors, hd3_dbc | model | gap (dB) |
|---|---|---|---|
| tt | -65.65 | -66.88 | 1.23 |
| slow_cold | -63.86 | -69.15 | 5.29 |
| fast_hot | -62.94 | -64.06 | 1.12 |
| cold_fast_passives | -56.80 | -63.37 | 6.57 |
| fast_hot_low_supply | -61.08 | -63.47 | 2.39 |

The row hd3_agreement (at most 3 dB) is met when hot and missed at the two
cold corners. The paired bench's transistor figures equal the function deck
bench's to the last digit at slow_cold.

## Attempts on the folded transconductor with the boosters

Figures of the CI run of e090389 (schematic blocks, core extracted): the
transistors read -64.31, -62.83, -62.16, -56.76 and -59.75 dBc at tt,
slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply, and the model
-67.01, -69.31, -63.52, -63.46 and -63.00 dBc.

1. The n1 common mode raised by 30 mV (a circuit probe, not a model term).
   The function deck of cold_fast_passives was rerun by plain ngspice with
   the CMFB's reference at vcm_ref + 30 mV, so that the cascodes keep 30 mV
   more at the bottom of the swing. It read -56.97 dBc against -56.76, so the
   cascodes' room alone does not set the transistors' HD3 there.
2. Ideal boosters (a circuit probe). Each booster was replaced by a
   behavioural source of gain 300 from the fold node less xsd onto the
   cascode's gate. The whole filter did not start: the fold nodes fell under
   xsd during the supply ramp, the source held the cascodes off, and n1 went
   to vdd. No figure.
3. The transconductor's output capacitance against node voltage (a model
   term, tried on a scratch copy of the model). The model takes n1's
   capacitance c1_f at the common mode. But each side's output capacitance
   rises at the bottom of the swing, where its cascode nears its knee.
   gm_dr1's held copy was rerun by plain ngspice at each corner, with an AC
   point at 1 MHz for each held node difference (fF, n1p's side; vd is the
   node difference):

   | vd (V) | tt | slow_cold | fast_hot | cold_fast_passives | fast_hot_low_supply |
   |---|---|---|---|---|---|
   | 0 | 237.3 | 249.0 | 232.8 | 223.1 | 235.8 |
   | -0.08 | 239.2 | 250.4 | 235.6 | 224.4 | 238.6 |
   | -0.16 | 242.5 | 252.2 | 240.0 | 228.9 | 243.5 |
   | -0.24 | 256.7 | 264.4 | 252.9 | 277.6 | 259.9 |

   With that extra capacitance on each n1 node (in the integration over the
   phase and in the charge sharing, each as a charge integral against the
   side's voltage), the scratch model read -66.72, -69.77, -63.55, -59.27
   and -63.02 dBc at the five corners. The gaps would be 2.41, 6.94, 1.39,
   2.51 and 3.26 dB, against 2.70, 6.48, 1.36, 6.70 and 3.24. The term
   explains most of the gap at cold_fast_passives, but nothing at slow_cold
   or fast_hot_low_supply, where the row would still miss.
   Not in the model yet. It needs the model bench to sweep the capacitance,
   the parameter file to carry it, and tests. It would also take the model's
   HD3 at cold_fast_passives to -59.3 dBc, which misses the stretch row
   hd3_stretch (at most -60 dBc).
