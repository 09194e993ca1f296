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

Pins: vdd (1.2 V), vss, inp/inn (0.2 V common mode, up to 200 mVppd
differential), clk (160 MHz), rst_n (low: sequencer held in state 0), pd
(high: clock gated, switches open, bias cut), iref (10 uA into the pin),
outp/outn (into a 1 pF sampler). outp rises with inp.

## Block diagram

```
            +----------------------------- bierot ------------------------------+
 inp,inn -->| bierot_gm: 25 MHz RC pole -> degenerated PMOS pair -> n1p/n1n       |
 (0.2 V cm) |   weak-inversion NMOS sinks (fixed half + CMFB trim half),           |
            |   resistive-sense CMFB to vcm_ref                 |                 |
            |                                                   v                 |
 clk ------>| seq (rtl/seq.sv, kit cells) -> bierot_phases -> bierot_core         |
 rst_n, pd  |   six-state one-hot ring      NOR non-overlap    36 TGs, Cr x 6,   |
            |   s0 <= NOR(s0..s4)           p/pb[5:0]          C1 C2 C3 a side   |
            |                                                   | n3p/n3n         |
 iref ----->| bierot_bias: 10 uA mirrors,       bierot_follower: PMOS source      |--> outp,outn
 (10 uA)    |   vcm_ref = 0.12 V + 7 kT/q       follower a side, bulk on source   |   (1 pF sampler)
            +--------------------------------------------------------------------+
```

One block a file in circuits/ (bias, gm, phases, core, follower; bierot.spice
is the top); the sequencer is synthesised by Yosys from rtl/seq.sv onto the
kit's standard cells and netlisted to build/seq.spice at build time.

## Results

RESULTS_TABLE

## Two commands

On a fresh machine, from this folder:

    make sim     # the main job: the whole filter at tt (step, tone30, function, cmfb), printing its figures
    make test    # the project's tests (post scripts, netlister); .ci/run calls this

Both install the Python packages the project imports (`make deps`,
requirements.txt) and synthesise the sequencer first. `make signoff` runs the
whole sign-off (about an hour on 8 cores at reltol 1e-4); `make blocks` runs each block's
own bench at tt; `make dr1` the transconductor against its input and v(n1).

## Tools

The project needs, on PATH: ngspice (45), Yosys (with its SystemVerilog
reader), Python 3 with pip, make, and **signoff**, the sign-off command of this
machine; the kit ihp-sg13g2 under $PDK_ROOT. signoff is the project's
sign-off: the project writes none of the checks it makes. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
that failed stands in signoff/pending, which is not a sign-off.

`.ci/run` installs what is missing, builds from source, runs `make test`,
then `signoff run` whole on each configuration in signoff/, and prints
signoff/pending.

## State

This is the first cut of the whole circuit on transistors: the five blocks
as hand-written SPICE subcircuits (sg13_lv MOS, cap_cmim, rppd, rhigh, with
junction areas and estimated wire loads) and the sequencer as the kit's
standard cells, simulated together from a supply ramp with the clock running.
Nothing is drawn yet. What is not met or not built stands in signoff/pending:
the z-domain model and its hd3 and agreement rows, the sequencer's Icarus bench,
the OpenROAD flow, the drawn and extracted core, the four planted faults, and
the sinks' headroom at fast_hot.

Where the circuit departs from the architecture's plan, and why (each with a
note in notes/):

- Gm is about 99 uS a side, not 64: the transconductor's output conductance
  (~27 uS a side, mostly the weak-inversion sinks' drain dependence) loads n1
  beside Req, and Gm was raised so that the passband gain stays near 6 dB
  (notes/gm-sink-output-conductance.md).
- Half of each side's sink current is a fixed mirror and half a CMFB trim
  pair, not a ~10 % trim: the mirror's ratio to the tails moves by up to
  +-25 % over the corners, and a first design that put all of the sinks in the
  loop through a slow path never settled within a deck (notes/gm-cmfb-*.md).
- C1 is 2.7 pF with its node's parasitics, not 2.35 pF, for the same loss on
  n1 (notes/core-c1-recentre.md).
- signoff/bierot.toml adds a fourth corner, cold_fast_passives (ss, -40 C,
  1.08 V with resistors and capacitors at their fast end), from the second
  review of the plan (docs/review.md, R2.1): every row holds there as well.

## Folders

circuits/ blocks, with the reason for each size beside the device · rtl/
sequencer and its synthesis · benches/ decks (benches/blocks/: each block's
own bench) and post scripts · signoff/ configuration, locked limits,
pending · tests/ the post scripts' and netlister's tests · docs/review.md the
review table · notes/ design failures met on the way, one short note each.
