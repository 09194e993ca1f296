# bierot

bierot is a low-pass filter IP for the I/Q baseband of an IoT receiver, on
IHP SG13G2: a third-order passive charge-rotation filter with a complex pole
pair, differential, one instance for each of I and Q. A transconductor turns
the input into charge on the first node; six rotating capacitors, switched at
160 MHz by a one-hot sequencer, carry charge between three history capacitors
per side and cross over to the other side once a lap, which closes the
inverting loop that makes the complex pair. Its corner comes from the rotation
rate and capacitor ratios, so it tracks the clock across process. A PMOS
source follower per side buffers the last node into the ADC's sampler.

## Block diagram

```
            +----------------------------- bierot ------------------------------+
 inp,inn -->| bierot_gm: 25 MHz RC pole -> degenerated PMOS pair -> n1p/n1n       |
 (0.2 V cm) |   NMOS sinks under a cascode (fixed share + CMFB trim),             |
            |   resistive-sense CMFB to vcm_ref                 |                 |
            |                                                   v                 |
 clk ------>| seq (rtl/seq.sv, kit cells) -> bierot_phases -> bierot_core (drawn) |
 rst_n, pd  |   six-state one-hot ring      NOR non-overlap    36 TGs, Cr x 6,   |
            |   s0 <= NOR(s0..s4)           p/pb[5:0]          C1 C2 C3 a side   |
            |                                                   | n3p/n3n         |
 iref ----->| bierot_bias: 10 uA mirrors,       bierot_follower: PMOS source      |--> outp,outn
 (10 uA)    |   vcm_ref = 0.12 V + 7 kT/q       follower a side, bulk on source   |   (1 pF sampler)
            +--------------------------------------------------------------------+
```

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | 0.2 V common mode, up to 200 mVppd differential |
| clk | input | 160 MHz rotation clock |
| rst_n | input | low: sequencer held in state 0 (one phase closed) |
| pd | input | high: clock gated, every switch open, bias branches cut |
| iref | input | 10 uA reference current into the pin |
| outp, outn | output | buffered n3 nodes into a 1 pF sampler; outp rises with inp |

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit
18697d5, which ran `signoff run` on signoff/bierot.toml and signoff/core.toml
(45 minutes in all on 8 cores) and wrote the two spec/table.md files
copied here, the core's own row last. The whole-filter rows run with the drawn
core extracted (C only) and the other blocks as their SPICE netlists with
junction areas and estimated wire loads; signoff calls such a row "met on the
schematic" because not every block is drawn. The project's own rows for the
sinks and the follower come from block benches. "Where" is the corner of the
worst figure; cold_fast_passives is the project's fourth corner. A row that
reads "not measured" has no bench yet and stands in signoff/pending, so the
filter's verdict was SIGNOFF OPEN, which is not a sign-off; the core's was
SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| -3 dB frequency, from the step response, core extracted | at least 4.6, at most 5.6 | 4.9934 | MHz | tt | 4.9934 | 5.0797 | met on the schematic | extracted core, other blocks schematic |
| rejection of a 30 MHz tone relative to the passband | at least 40 | 43.006 | dB | cold_fast_passives | 43.006 | 44.698 | met on the schematic | extracted core, other blocks schematic |
| passband peaking, from the step response | at most 0.5 | 0.21841 | dB | cold_fast_passives | 0.19453 | 0.21841 | met on the schematic | extracted core, other blocks schematic |
| passband peaking under mismatch, worst of 10 fixed-seed samples | at most 0.5 | 0.20795 | dB | tt sample 2 | 0.19792 | 0.20795 | met on the schematic | extracted core, other blocks schematic |
| input-referred offset, untrimmed, sigma of 30 fixed-seed samples | at most 4 | 1.3103 | mV | tt, sigma of 30 samples | 1.3103 | 1.3103 | met on the schematic | extracted core, other blocks schematic |
| HD3 of a 1 MHz 200 mVppd tone, on the model | at most -50 |  | dBc |  |  |  | not measured | none yet |
| supply power with clocking, sequencer and the 10 uA reference | at most 1.1 | 0.34073 | mW | tt | 0.34073 | 0.34073 | met on the schematic | extracted core, other blocks schematic |
| model's -3 dB frequency against the extracted transistors' | at most 3 |  | % |  |  |  | not measured | none yet |
| HD3 of a 1 MHz 200 mVppd tone, on the model | at most -60 |  | dBc |  |  |  | not measured (stretch) | none yet |
| input-referred noise, 10 kHz to 5 MHz, from .noise with the switches held: an estimate for a clocked circuit | no limit | 86.101 | uV rms | tt | 72.259 | 87.858 | measured on the schematic (stretch) | extracted core, other blocks schematic |
| whole filter from a supply ramp, clock running: 1 MHz passband gain | at least 3, at most 9 | 5.1055 | dB | tt | 5.1055 | 5.1055 | met on the schematic | extracted core, other blocks schematic |
| whole filter from a supply ramp, clock running: 1 MHz passband gain | at least 3, at most 9 | 4.5309 | dB | slow_cold | 4.5309 | 6.7053 | met on the schematic | extracted core, other blocks schematic |
| phase margin of the transconductor's common-mode feedback loop | at least 45 | 65.407 | deg | tt | 65.407 | 67.257 | met on the schematic | extracted core, other blocks schematic |
| self-checking RTL bench of the sequencer against its model: failed checks | at most 0 |  |  |  |  |  | not measured | none yet |
| outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured | none yet |
| worst setup or hold slack of the routed sequencer, slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | none yet |
| worst setup or hold slack of the routed sequencer, fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | none yet |
| routing and DRC violations left by the stock flow on the sequencer | at most 0 |  |  |  |  |  | not measured | none yet |
| sinks' lowest drain voltage, n1 CM less 0.12 V, in kT/q (design review DR1, R2.1) | at least 7 | 7.1306 | kT/q | cold_fast_passives | 7.1306 | 7.9661 | met on the schematic | schematic block |
| follower current source's headroom with n3 at the top of the node range, 0.38 V | at least 0.18 | 0.23451 | V | slow_cold | 0.23451 | 0.65196 | met on the schematic | schematic block |
| follower current source's margin past its own knee (98 % of its saturated line) with n3 at the top of the node range, 0.38 V | at least 0.05 | 0.083946 | V | slow_cold | 0.083946 | 0.48751 | met on the schematic | schematic block |
| -3 dB frequency of the core alone, driven as by the transconductor, into the follower | at least 4.6, at most 5.6 | 5.1178 | MHz | cold_fast_passives | 5.0934 | 5.1178 | met | extracted core alone |

The specification's HD3 rows are the model's, which is not built. The
function bench of the same run prints the transistors' HD3 (1 MHz,
200 mVppd, extracted core): -58.0 dBc at tt, -59.0 dBc at slow_cold, -52.2 dBc at fast_hot, -55.1 dBc at cold_fast_passives. At the crossing ff, 85 C, 1.08 V,
outside the sign-off's corners, it gives -49.8 dBc (notes/crossings.md).


## Two commands

On a fresh machine, from this folder:

    make sim     # the main job: the whole filter at tt (step, tone30, function, cmfb), printing its figures
    make test    # the project's tests (post scripts, netlister, loop-gain method); .ci/run calls this

Both install the Python packages the project imports (`make deps`,
requirements.txt), synthesise the sequencer and draw the core first. `make
signoff` runs the whole sign-off of the filter; `make layout` draws the core
(build/gds/bierot_core.gds) and `make layout-png` its picture; `make blocks`
runs each block's own bench at tt; `make crossings` the blocks' shortest
benches at the crossings of the specification's ranges.

## Tools

The project needs, on PATH: ngspice (45), Yosys (with its SystemVerilog
reader), KLayout (with the kit's PCells), Magic and Netgen (which signoff
runs for extraction and LVS), Python 3 with pip, make, patch, and
**signoff**, the sign-off command of this machine; the kit ihp-sg13g2 under
$PDK_ROOT. signoff is the project's sign-off: the project writes none of the
checks it makes. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed stands in
signoff/pending, which is not a sign-off.

`.ci/run` installs what is missing, builds from source, runs `make test`,
then `signoff run` whole on each configuration in signoff/ (bierot.toml, the
filter, kind models; core.toml, the drawn core, kind analog), and prints
signoff/pending.

## State

The five blocks are hand-written SPICE subcircuits (sg13_lv MOS, cap_cmim,
rppd, rhigh, with junction areas and estimated wire loads), the sequencer is
the kit's standard cells, and the switch-and-capacitor core is drawn by
layout/core.py and extracted (C only) for every row of the filter. What is
not met or not built stands in signoff/pending: the z-domain model and its
hd3 and agreement rows, the sequencer's Icarus bench and reset test, the
OpenROAD flow, two of the four planted faults, and the transconductor at the
crossing ff, 85 C, 1.08 V (notes/crossings.md).

Where the circuit departs from the architecture's plan, and why (each with a
note in notes/):

- The transconductor's sinks sit under a cascode, and their fixed share's
  reference diode is cascoded like them, so the output conductance on n1 is
  6.5-7.7 uS a side (not ~27) and Gm is 69 uS (not 99) for a passband gain
  near 5-6 dB; its PMOS pair is in moderate inversion (w/l 25) so that its
  drains keep room at fast_hot (notes/gm-fast-hot-headroom.md).
- The CMFB is measured by two injections at its break, so the trim gates stay
  on cmo (notes/gm-cmfb-unloaded-break.md).
- Every capacitor is a count of one 7.7 um cmim unit: Cr 2 units, C1 24, C2 5,
  C3 5 a side, set on the extracted core for the low loss on n1
  (notes/core-ratios-extracted.md). Plate parasitics add 193, 109 and 110 fF
  to C1, C2 and C3 and 17 fF to each Cr, and move the core's own corner from
  5.28 to 5.11 MHz at tt (core bench, schematic against extracted).
- The follower's current source is 160u/2u a side so that its knee sits at
  0.15-0.16 V (notes/follower-source-knee.md); the bias cell's main devices
  are 0.5u/16u units with room for their cascodes at fast_hot
  (notes/bias-reference-cascode-room.md); the phase drivers are doubled for
  the drawn core's gate lines (notes/phases-nonoverlap-extracted.md).
- signoff/bierot.toml adds a fourth corner, cold_fast_passives (ss, -40 C,
  1.08 V with resistors and capacitors at their fast end), from the second
  review of the plan (doc/design_review.rst, R2.1): every row is judged there.

The drawn core (doc/core_layout.png, made from the GDS by layout/plot.py):

![drawn core](doc/core_layout.png)

## Folders

circuits/ blocks, with the reason for each size beside the device · rtl/
sequencer and its synthesis · benches/ decks (benches/blocks/: each block's
own bench; crossings.toml, the crossings' corners) and post scripts ·
signoff/ configurations (bierot.toml, core.toml), locked limits, pending · tests/ the post scripts', netlister's and loop-gain tests, planted
faults (tests/faults/) · layout/ the core's drawing script and the script of its picture ·
doc/design_review.rst the review table, doc/core_layout.png · notes/ design
failures met on the way, one short note each.
