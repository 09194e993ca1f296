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

RESULTS_TABLE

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
