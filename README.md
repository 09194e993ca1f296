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

Every figure below comes from one run: `.ci/run` on a clean clone of commit
c062ece, whose `signoff run signoff/bierot.toml` (its spec check took 2866 s
of wall clock on 8 cores) wrote spec/table.md, copied here. A second clean-clone run, of commit c4a101b (comments and notes
changed only), gave the same table to every digit. All figures are from the
schematic: the blocks' SPICE netlists
with junction areas and estimated wire loads, the sequencer as the kit's
standard cells, nothing drawn or extracted. "Where" is the corner of the worst
figure; cold_fast_passives is the project's fourth corner. A row that reads
"not measured" has no bench yet and stands in signoff/pending; the verdict of
that run was SIGNOFF OPEN, which is not a sign-off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Run |
|---|---|---|---|---|---|---|---|---|
| -3 dB frequency, from the step response, core extracted | at least 4.6, at most 5.6 | 5.019 | MHz | slow_cold | 5.019 | 5.1801 | met on the schematic | CI sign-off run, schematic |
| rejection of a 30 MHz tone relative to the passband | at least 40 | 40.416 | dB | cold_fast_passives | 40.416 | 42.835 | met on the schematic | CI sign-off run, schematic |
| passband peaking, from the step response | at most 0.5 | 0.00046149 | dB | tt | 0 | 0.00046149 | met on the schematic | CI sign-off run, schematic |
| passband peaking under mismatch, worst of 10 fixed-seed samples | at most 0.5 | 0.0010582 | dB | tt sample 9 | 0 | 0.0010582 | met on the schematic | CI sign-off run, schematic |
| input-referred offset, untrimmed, sigma of 30 fixed-seed samples | at most 4 | 1.0555 | mV | tt, sigma of 30 samples | 1.0555 | 1.0555 | met on the schematic | CI sign-off run, schematic |
| HD3 of a 1 MHz 200 mVppd tone, on the model | at most -50 |  | dBc |  |  |  | not measured | CI sign-off run, schematic |
| supply power with clocking, sequencer and the 10 uA reference | at most 1.1 | 0.32187 | mW | tt | 0.32187 | 0.32187 | met on the schematic | CI sign-off run, schematic |
| model's -3 dB frequency against the extracted transistors' | at most 3 |  | % |  |  |  | not measured | CI sign-off run, schematic |
| HD3 of a 1 MHz 200 mVppd tone, on the model | at most -60 |  | dBc |  |  |  | not measured (stretch) | CI sign-off run, schematic |
| input-referred noise, 10 kHz to 5 MHz, from .noise with the switches held: an estimate for a clocked circuit | no limit | 71.593 | uV rms | tt | 59.974 | 71.987 | measured on the schematic (stretch) | CI sign-off run, schematic |
| whole filter from a supply ramp, clock running: 1 MHz passband gain | at least 3, at most 9 | 6.6083 | dB | tt | 6.6083 | 6.6083 | met on the schematic | CI sign-off run, schematic |
| whole filter from a supply ramp, clock running: 1 MHz passband gain | at least 3, at most 9 | 7.9616 | dB | cold_fast_passives | 5.6917 | 7.9616 | met on the schematic | CI sign-off run, schematic |
| phase margin of the transconductor's common-mode feedback loop | at least 45 | 73.33 | deg | fast_hot | 73.33 | 82.889 | met on the schematic | CI sign-off run, schematic |
| self-checking RTL bench of the sequencer against its model: failed checks | at most 0 |  |  |  |  |  | not measured | CI sign-off run, schematic |
| outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured | CI sign-off run, schematic |
| worst setup or hold slack of the routed sequencer, slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | CI sign-off run, schematic |
| worst setup or hold slack of the routed sequencer, fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | CI sign-off run, schematic |
| routing and DRC violations left by the stock flow on the sequencer | at most 0 |  |  |  |  |  | not measured | CI sign-off run, schematic |
| sinks' lowest drain voltage, n1 CM less 0.12 V, in kT/q (design review DR1, R2.1) | at least 7 | 6.5598 | kT/q | fast_hot | 6.5598 | 8.1007 | missed on the schematic | CI sign-off run, schematic |
| follower current source's headroom with n3 at the top of the node range, 0.38 V | at least 0.18 | 0.2098 | V | slow_cold | 0.2098 | 0.61485 | met on the schematic | CI sign-off run, schematic |

The specification's HD3 rows are the model's, which is not built. The
function bench prints the transistors' HD3 beside them (1 MHz, 200 mVppd,
same run, schematic): -53.4 dBc at tt, -54.4 at slow_cold, -45.1 at fast_hot,
-51.6 at cold_fast_passives. fast_hot misses -50: there the n1 common mode
sits 15 mV under its reference and the PMOS pair nears triode at the top of
the swing (notes/gm-dr1-record.md).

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
the sinks' headroom at fast_hot (notes/gm-fast-hot-headroom.md).

Where the circuit departs from the architecture's plan, and why (each with a
note in notes/):

- Gm is about 99 uS a side, not 64: the transconductor's output conductance
  (~27 uS a side, mostly the weak-inversion sinks' drain dependence; both from
  `make dr1` at tt, schematic, notes/gm-dr1-record.md) loads n1
  beside Req, and Gm was raised so that the passband gain stays near 6 dB
  (notes/gm-sink-output-conductance.md).
- Half of each side's sink current is a fixed mirror and half a CMFB trim
  pair, not a ~10 % trim: the mirror's share of a tail moves from 41 % to 50 %
  over the corners (benches/blocks/gm_cmfb.sp operating points, schematic),
  and a first design that put all of the sinks in the loop through a slow path
  never settled within a deck (notes/gm-cmfb-*.md).
- C1 is 2.7 pF with its node's parasitics, not 2.35 pF, for the same loss on
  n1 (notes/core-c1-recentre.md).
- signoff/bierot.toml adds a fourth corner, cold_fast_passives (ss, -40 C,
  1.08 V with resistors and capacitors at their fast end), from the second
  review of the plan (docs/review.md, R2.1): every row is judged there as well.

## Folders

circuits/ blocks, with the reason for each size beside the device · rtl/
sequencer and its synthesis · benches/ decks (benches/blocks/: each block's
own bench) and post scripts · signoff/ configuration, locked limits,
pending · tests/ the post scripts' and netlister's tests · docs/review.md the
review table · notes/ design failures met on the way, one short note each.
