# "Timestep too small ... trouble with node rst_n" at reltol 1e-3

Symptom: at `reltol=1e-3` some whole-filter transients stopped with
"Timestep too small ... trouble with node rst_n". Step mismatch sample 2 at
tt stopped at 1.085 us, offset samples 5, 26 and 28 at tt stopped between
0.48 and 0.90 us, and benches/blocks/seq_tran.sp stopped at 0.242 us at
slow_cold. Which sample failed changed with any small change to the bench
(10 fF or 1 pF more on rst_n, another abstol), so the decks went back to
reltol 1e-4 everywhere except 85 C, at about twice the CPU time.

## rst_n was not the cause

The following runs were made with plain ngspice on decks written by
`signoff sim` (build/work_speed, schematic blocks with the drawn core, not
product files).

- seq_tran at slow_cold, reltol 1e-3, stops at 242.394 ns whether rst_n is
  driven through 50 Ohm, 1 kOhm, 1 mOhm or by the kit's sg13g2_buf_2.
  `itl4=100`, `pivtol=1e-8`, `pivtol=1e-10`, `pivrel=0.1` and the default
  abstol and vntol stop at the same time point, and only the node named in
  the message changes (rst_n, clk or xg0.net1).
- With `set ngdebug` the log shows "non-convergence, node ... is nan" at
  every retry (seq_tran, and step sample 2 at 1.08485 us). The whole
  solution is NaN.
- At the last retry the step is 2.5e-22 s. Every node is then held by its
  capacitance over that step, so a Newton iteration started from the last
  accepted point would converge at once. The retries therefore start from
  the iterate that diverged. The kit's transistors are OSDI devices (PSP
  103), which read the previous iterate and have no predictor, so one
  Newton step that diverges at a time point cannot be recovered from.
  rst_n is simply the first node checked that holds a NaN.

## Cause

In both stalls the last accepted step (64 ps in step sample 2, 94 ps in
seq_tran) carried the master latch of two sequencer flip-flops through its
flip, 0.5 to 0.7 ns after the clock's falling edge, when the clock gate's
output falls and the master turns transparent (xseq.xg9/xg10 in the
filter, xg7/xg8 in seq_tran). ngspice bounds the charge error of a step by
reltol times the larger of the charge and chgtol. The default chgtol,
1e-14 C, is more than a flip-flop's inner node (a few fF) moves in a full
swing, so the inner nodes' truncation error hardly limits the step. At
reltol 1e-4 that floor (1e-18 C) still held the steps across a flip to
about 30 ps. At 1e-3 (1e-17 C) the steps there reached 100 ps, an inner
node crossed the whole supply in one step, and on an unlucky draw the
Newton iteration at the next point diverged.

Largest change of any flip-flop node in one step, seq_tran at slow_cold
from 150 ns to 242 ns (plain ngspice, same deck):

| options | points | largest step change | typical step at a flip |
|---|---|---|---|
| reltol 1e-4 | 1843 | 0.58 V | 32 ps |
| reltol 1e-3 | 889 | 1.03 V (stalls) | 100 ps |
| reltol 1e-3, largest step 0.1 ns | 1212 | 1.02 V | 100 ps |
| reltol 1e-3, chgtol 3e-15 | 1252 | 0.76 V | 55 ps |
| reltol 1e-3, chgtol 1e-15 | 1731 | 0.62 V | 31 ps |

A shorter largest step does not help, because the flips already fit in one
0.1 ns step.

## Fix

The whole-filter decks (benches/step.sp, tone30.sp, function.sp, offset.sp
and pd_current.sp) set `option reltol=1e-3 chgtol=1e-15` at every corner.
The charge floor reltol times chgtol is then 1e-18 C, as it was at reltol
1e-4, so the flips are resolved as before. Larger charges, such as those of
the core's capacitors, run at reltol 1e-3. The harness's rst_n drive
(1 kOhm from a PWL source) stays as it was.

Checks (plain ngspice, same decks and seeds, CPU seconds of one run):

| run | options | result | CPU |
|---|---|---|---|
| seq_tran slow_cold | 1e-4 | passes, idd 38.58 uA | 65 s |
| seq_tran slow_cold | 1e-3, chgtol 1e-15 | passes, idd 38.52 uA | 45 s |
| seq_tran tt | 1e-4 | passes, idd 44.231 uA | 44 s |
| seq_tran tt | 1e-3, chgtol 1e-15 | passes, idd 44.208 uA | 40 s |
| step tt, mismatch seed 2 | 1e-3 | stops at 1.08485 us | 152 s |
| step tt, mismatch seed 2 | 1e-3, chgtol 1e-15 | passes | 266 s |
| step tt, mismatch seed 2 | 1e-4 | f-3dB 4.98922 MHz, peaking 0.20795 dB | 319 s |
| step tt | 1e-4 | f-3dB 4.99337 MHz, peaking 0.20345 dB, gain 5.08099 dB | |
| step tt | 1e-3, chgtol 1e-15 | f-3dB 4.99333 MHz, peaking 0.20338 dB, gain 5.08076 dB | 268 s |

At plain reltol 1e-3 the sequencer's supply current was 2 to 3 % off
(38.9 to 39.7 uA at slow_cold), so the stall was the visible part of an
under-resolved flip.

With this setting `signoff sim signoff/bierot.toml step tone30 function
--corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply
--samples 0 -j 3` finished all 15 runs (schematic blocks, drawn core), and
the figures at tt and slow_cold agree with reltol 1e-4 to about 4 digits
(notes/sim-speed.md). The abstol = 1e-10 and vntol = 1e-5 in the [spice]
options did not cure the stall. They stay, since every figure so far was
taken with them.
`signoff sim signoff/bierot.toml offset --corner tt -j 3` ran 18 of its 30
mismatch samples before it was stopped for time, with no stall (samples 2
and 5 among them). Step's 10 peaking samples were not run with this setting.
