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
 inp,inn -->| bierot_gm: 25 MHz RC pole -> degenerated PMOS pair, folded into     |
 (0.2 V cm) |   NMOS-sunk nodes, boosted NMOS cascodes, PMOS sources -> n1p/n1n   |
            |   resistive-sense CMFB to vcm_ref                 |                 |
            |                                                   v                 |
 clk ------>| seq (rtl/seq.sv, kit cells) -> bierot_phases -> bierot_core (drawn) |
 rst_n, pd  |   six-state one-hot ring      NOR non-overlap    36 TGs, Cr x 6,   |
            |   s0 <= NOR(s0..s4)           p/pb[5:0]          C1 C2 C3 a side   |
            |                                                   | n3p/n3n         |
 iref ----->| bierot_bias: 10 uA mirrors,       bierot_follower: PMOS source      |--> outp,outn
 (10 uA)    |   vcm_ref >= 0.12 V + 7 kT/q     follower a side, bulk on source   |   (1 pF sampler)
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

Every figure below comes from one run: `.ci/run` on a clean clone (empty
HOME) of commit 905a8f7, whose circuits, benches and configurations this page
describes, which ran `signoff run` whole on signoff/bierot.toml and
signoff/core.toml. The table is the former's spec/table.md. The whole-filter
rows run with the drawn core extracted (C only) and the other blocks as
their SPICE netlists with junction areas and estimated wire loads; signoff
calls such a row "met on the schematic" because not every block is drawn.
The rows on the model take their parameters from block simulations at each
corner; tone30 and function run the model beside the transistors at the same
corner, so their agreement rows compare figures of one bench. The
transconductor's rows are its block benches gm_dr1, gm_boost and gm_offset
(schematic); the sequencer's rows come from its Icarus benches and its
OpenROAD flow. "Where" is the corner of the worst figure; cold_fast_passives
and fast_hot_low_supply are the project's fourth and fifth corners. The drawn
core's own configuration (signoff/core.toml) passes DRC and LVS, and its row
core_f3db holds on the extracted core.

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
specification. The one row missed in this run stands in signoff/pending with
its best figures: the model's HD3 against the transistors' (3.02 dB at tt, 6.61 dB at slow_cold, 6.81 dB at cold_fast_passives, 3.46 dB at fast_hot_low_supply,
at most 3 dB). The run gave SIGNOFF OPEN on signoff/bierot.toml, all that
failed being on the pending list, which is not a sign-off, and SIGNOFF PASS
on signoff/core.toml. It took 2139 s (35.6 minutes) on 8 cores
and 232.5 CPU-minutes (user time of the whole run).

## Two commands

On a fresh machine, from this folder:

    make sim     # the main job: the whole filter at tt (function, step, tone30, cmfb) and the model, side by side, each bench's figures as it ends
    make test    # the project's tests (post scripts, model, benches, flow reports, sequencer bench); .ci/run calls this

Both install the Python packages the project imports (`make deps`,
requirements.txt), synthesise the sequencer and draw the core first. `make
sim` exits non-zero when a row it runs is missed: at present
hd3_agreement, 3.02 dB at tt against at most 3 (signoff/pending), so the
function bench fails it while every other bench passes. `make
signoff` runs the whole sign-off of the filter; `make layout` draws the core
(build/gds/bierot_core.gds) and `make layout-png` its picture; `make blocks`
runs each block's own bench at tt; `make crossings` the blocks' benches, the
function bench and the model at the crossings of the specification's ranges. `make model` runs the
model's bench at every corner, `make sequencer` the sequencer's Icarus
benches, `make flow` the OpenROAD flow, and `make plots` the datasheet's
curves from the last sign-off run.

The model also answers what-if questions with ideal linear parameters
(farads, siemens, hertz), for example:

    python3 -m model response --c1 2.56e-12 --c2 0.58e-12 --c3 0.62e-12 --cr 216e-15 --gout 1.8e-6 --pole 24e6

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
corner (benches/model_bench.py), the transconductor's response against
frequency among them, and the tone30 and function benches run the model
beside the transistors at the same corner (benches/paired_bench.py), so that
its rejection and HD3 are held to the transistors' in rows of their own. The
function bench's sampler is a bootstrapped switch (benches/sampler.spice),
and the ADC's held samples have their own HD3 row. The sequencer has its
Icarus benches (rtl/tb_seq.sv, rtl/tb_seq_reset.sv) and the kit's stock
OpenROAD flow (flow/run.sh). The transconductor is folded, and the crossing
ff, 85 C, 1.08 V is the project's fifth corner, fast_hot_low_supply.

signoff/pending lists what is open: the model's HD3 against the
transistors' at the cold corners and at fast_hot_low_supply. The
transconductor's boosters carry their own loop bench and rows (gm_boost), and
its offset by design has a block bench and rows (gm_offset).
The bandwidth modes, the second-order mode and the drawing of the other
blocks are not built yet.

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
