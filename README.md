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

RESULTS

## Two commands

On a fresh machine, from this folder:

    make sim     # the main job: the whole filter at tt (function, step, tone30, cmfb) and the model, each bench's figures as it ends
    make test    # the project's tests (post scripts, model, benches, flow reports, sequencer bench); .ci/run calls this

Both install the Python packages the project imports (`make deps`,
requirements.txt), synthesise the sequencer and draw the core first. `make
signoff` runs the whole sign-off of the filter; `make layout` draws the core
(build/gds/bierot_core.gds) and `make layout-png` its picture; `make blocks`
runs each block's own bench at tt; `make crossings` the blocks' shortest
benches at the crossings of the specification's ranges. `make model` runs the
model's bench at every corner, `make sequencer` the sequencer's Icarus
benches, `make flow` the OpenROAD flow, and `make plots` the datasheet's
curves from the last sign-off run.

The model also answers what-if questions with ideal linear parameters
(farads, siemens, hertz), for example:

    python3 -m model response --c1 2.56e-12 --c2 0.58e-12 --c3 0.62e-12 --cr 216e-15 --gout 6.5e-6 --pole 25e6

## Tools

The project needs, on PATH: ngspice (45), Yosys (with its SystemVerilog
reader), KLayout (with the kit's PCells), Magic and Netgen (which signoff
runs for extraction and LVS), Icarus Verilog, OpenROAD with its flow scripts
(ORFS) under $FLOW_HOME, Python 3 with pip (numpy, pytest, matplotlib), make,
patch, and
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

Every block, row, cell and planted fault of the specification is built. The
five analog blocks are hand-written SPICE subcircuits (sg13_lv MOS, cap_cmim,
rppd, rhigh, with junction areas and estimated wire loads), the sequencer is
the kit's standard cells, and the switch-and-capacitor core is drawn by
layout/core.py and extracted (C only) for every row of the filter. The
z-domain model (model/) takes its parameters from block simulations at each
corner (benches/model_bench.py), and the sequencer has its Icarus benches
(rtl/tb_seq.sv, rtl/tb_seq_reset.sv) and the kit's stock OpenROAD flow
(flow/run.sh, with a block-level fill ahead of the kit's DRC deck). One
case stands in signoff/pending: the transconductor at the crossing ff,
85 C, 1.08 V, outside the sign-off's corners, where the whole filter's
transistor HD3 is -49.8 dBc and the model's -50.3 dBc (notes/crossings.md).

doc/datasheet.md is the user's guide: pins, operating conditions, the
results with their curves, and what changed from the ideal architecture and
why. doc/design_review.rst is the review table.

## Folders

| folder | contents |
|---|---|
| circuits/ | the blocks, with the reason for each size beside the device |
| rtl/ | the sequencer, its synthesis and its Icarus testbenches |
| benches/ | decks, post scripts and command benches (benches/model/: the model's block decks; benches/blocks/: each block's own bench; crossings.toml: the crossings' corners) |
| model/ | the z-domain charge-balance model |
| layout/ | the core's drawing script and the script of its picture |
| flow/ | the stock OpenROAD flow on the sequencer |
| signoff/ | configurations (bierot.toml, core.toml), the locked limits, pending |
| tests/ | the project's tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | datasheet.md, design_review.rst, the curves and plots.py, their generator |
| notes/ | design failures met on the way, one short note each |
