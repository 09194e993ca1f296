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
whole sign-off (about half an hour on 8 cores); `make blocks` runs each block's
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

STATE_TEXT

## Folders

circuits/ blocks, with the reason for each size beside the device · rtl/
sequencer and its synthesis · benches/ decks (benches/blocks/: each block's
own bench) and post scripts · signoff/ configuration, locked limits,
pending · tests/ the post scripts' and netlister's tests · docs/review.md the
review table · notes/ design failures met on the way, one short note each.
