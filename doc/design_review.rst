Design review
=============

bierot's plan was reviewed before any circuit was drawn (DR1 to DR8), again
after a second reading of the plan (R2.1), on the first cut of the whole filter
(R3.1 to R3.5), once more on the changes that closed the corners (R4.1 to
R4.8: the cascoded sinks, the bias and follower resizing and the capacitor
split of the drawn core), on the plan beyond the specification (R5.1 and
R5.2, the folded transconductor, are built; R5.3 to R5.5 belong to the
bandwidth modes, not built yet), and on the folded transconductor as built
(R6.1 to R6.7). Each reviewer had only the specification and the plan or the
change in question, and reported faults with a failing case.
This table keeps the result.

Severity: *blocking*, a specification row fails; *major*, a row passes without
margin or on a false measurement; *minor*, a budget, record or comment is
wrong. "Extracted" figures come from the drawn core (layout/core.py, extracted
with C only) inside the whole filter; "schematic" figures from the blocks'
netlists. "The sign-off run" is ``signoff run signoff/bierot.toml`` in a
clean-clone CI run: for R6.1 to R6.7 that of commit 905a8f7, whose circuits this
table describes; for the rows before them that of commit da3b710, before the
boosters, trim pair and start-up of R6.1 and R6.2 changed the transconductor,
and their figures were not run again. ``signoff sim ... --samples 0`` runs one
bench without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1 Sinks' drain-voltage tail sets HD3
     - Nodes at 0.2 V +-0.1 V leave the sinks 3-4 kT/q, so HD3 near -30 dBc.
     - blocking
     - vcm_ref at least 0.12 V + 7 kT/q (circuits/bias.spice). n1's bottom is
       now a boosted cascode over a fold sink, with the n1 common mode on
       vcm_ref.
     - Row sink_headroom (gm_dr1) at every corner: 7.18 to 8.36 kT/q in the
       sign-off run. The function bench's transistor HD3 (extracted): -65.7,
       -63.9, -62.9, -56.8 and -61.1 dBc at tt, slow_cold, fast_hot,
       cold_fast_passives and fast_hot_low_supply.
   * - DR2 The model's HD3 would not see DR1
     - A gm curve at fixed v(n1) has no sink term.
     - major
     - gm_dr1 sweeps vid and v(n1) over each corner's node range.
     - The model bench takes I(vid, v(n1)) over each corner's node range
       (benches/model/op.sp) and the model integrates it phase by phase;
       tests/test_model.py checks a known sink tail against a quasi-static
       reference. Row hd3 (model): -66.9, -69.2, -64.1, -63.4 and -63.5 dBc
       at tt, slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply
       in the sign-off run.
   * - DR3 Scaling every capacitor cannot re-centre the corner
     - ~20 fF riding on each rotating capacitor does not scale.
     - blocking
     - Every capacitor is a count of one 7.7 um cmim unit; the counts were set
       on the extracted core (C1/C2/C3 24/5/5 units, Cr 2).
     - Rows f3db and rejection_30mhz on the extracted core at every corner;
       the core's own row core_f3db (signoff/core.toml), which prints the
       effective C1, C2, C3 and Cr (notes/core-ratios-extracted.md).
   * - DR4 The sinks need more area
     - 300 um^2 sinks give 2.7-3.7 mV alone.
     - major
     - Fixed fold sinks 528 um^2 a side under a boosted cascode, trim devices
       106 um^2.
     - Row offset_sigma (30 fixed-seed samples, extracted): 2.80 mV in the
       sign-off run, 1.31 mV before the fold and 1.06 mV with the first cut's
       transconductor. The fold's PMOS sources and the larger trim current
       add their mismatch.
   * - DR5 The switch PMOS never conducts; the core had no vdd
     - Nodes at 0.1-0.45 V leave the PMOS off; its wells were untied.
     - blocking
     - vdd port on bierot_core; NMOS 3 um conducts; minimum PMOS.
     - LVS of the drawn core (signoff/core.toml, match); tg_ron at the
       crossings (notes/crossings.md).
   * - DR6 The one-hot ring can stick
     - pd or a mistimed reset leaves 000000 or 000011 forever.
     - blocking
     - s0 <= NOR(s0..s4); rst_n released on clk through two flops; pd gates
       the clock.
     - benches/blocks/seq_tran.sp; every filter deck starts from a supply ramp.
       rtl/tb_seq.sv from all 64 states, with seeded pd toggles and rst_n
       released at eight offsets: row sequencer_bench, 0 failures.
   * - DR7 The stability bench's operating point was undetermined
     - .op may land on a mid-rail flop state.
     - major
     - rst_n held low; the deck stops unless exactly one phase is closed and
       the loop is closed at DC.
     - benches/cmfb.sp: phases_closed = 1 at every corner of the sign-off run.
   * - DR8 Benches that push the nodes to their edge misread
     - A full-scale reference or a 50 mV step reads large-signal figures.
     - major
     - +-10 mV references, a 40 mV step.
     - benches/tone30.sp, benches/step.sp; tests/test_post.py.
   * - R2.1 Cold silicon with fast passives overruns the node range
     - ss, -40 C, 1.08 V with passives 10 % low: the widest swing at the
       lowest headroom.
     - blocking
     - The project's corner cold_fast_passives, where every row runs. vcm_ref
       reads 0.263 V there, and the CMFB holds n1 within 1 mV of it.
     - Every row at cold_fast_passives; sink_headroom 7.18 kT/q and
       follower_headroom 0.235 V there in the sign-off run.
   * - R3.1 Rejection margin 0.4 dB before any plate parasitic
     - tone30 40.4 dB at cold_fast_passives with ~27 uS on n1 and C1 2.7 pF.
     - major
     - The loss itself fell to 6.5-7.7 uS a side (cascoded sinks), and the
       ratios were re-centred for it by a z-domain calculation, then on the
       extracted core.
     - Row rejection_30mhz, extracted: 40.96 to 44.19 dB over the five corners
       in the sign-off run. The 43 dB aim, met before the fold (43.0 to
       44.7 dB), is missed at fast_hot and fast_hot_low_supply with the final
       booster sizes; not mended (notes/gm-fold-rejection.md). tone30 reads a
       window whole in rotation laps (notes/tone30-ring-pattern.md).
   * - R3.2 HD3 misses -50 dBc at fast_hot on the transistors
     - -45.1 dBc: the pair's Vsd 0.11 V at the top of the swing, n1 15 mV
       under vcm_ref.
     - blocking
     - Pair at w/l 25 (its sources sit higher), sinks cascoded (Gm 69 uS for
       the same gain), the fixed sinks' reference diode cascoded like them.
     - Function bench, extracted: -52.2 dBc at fast_hot before the fold, after
       seven recorded attempts (notes/gm-fast-hot-headroom.md); with the
       folded transconductor -62.9 dBc at fast_hot and -56.8 at
       cold_fast_passives (row hd3_transistors). Row hd3 (model): -64.1 dBc at
       fast_hot.
   * - R3.3 CMFB phase margin read with the loop unloaded
     - The L/C break left cmo without the trim gates: 73.3 deg read, 60.8
       with the load kept.
     - major
     - Two injections at the break (benches/loopgain.ctl), tested on a loop of
       known gain (tests/test_loopgain.py); the break's DC path made
       well-conditioned and every node given 1 TOhm
       (notes/cmfb-break-conditioning.md).
     - Row cmfb_stability, extracted: 58.0 to 70.0 deg over the five corners
       with the folded transconductor (65.4 to 67.3 deg before the fold).
   * - R3.4 CI takes 48 minutes and will grow
     - reltol 1e-4 on every run, 40 mismatch runs, more benches to come.
     - major
     - The whole-filter transients run at reltol 1e-3 with chgtol 1e-15 at
       every corner: the default charge floor let a flip-flop's latch flip
       in one step, and a diverged Newton step then stalled the run
       (notes/sim-timestep-rst-n.md). Faults aimed at short benches.
     - A clean-clone CI run with five corners took 43.6 minutes on 8 cores
       (304 CPU-minutes); the closing record of each landing gives it.
   * - R3.5 Operating regions the comments misstated
     - The follower's source at its knee at slow_cold; the bias cell's
       reference cascode in triode at fast_hot; power-down left current
       flowing.
     - minor
     - Follower source 160u/2u (knee 0.15-0.16 V); bias main units 0.5u/16u
       with 80u/1u cascodes; comments corrected.
     - Rows follower_headroom and follower_margin (knee read by the bench);
       bias_dc prints the cascode's Vds and vdss. benches/pd_current.sp: in
       power-down the supply draws 8.7 uA besides the 10 uA reference at tt
       (doc/datasheet.md).
   * - R4.1 HD3 at the crossing ff, 85 C, 1.08 V
     - The pair keeps 0.21-0.23 V at 1.08 V, and the sinks 7 kT/q at the
       bottom leave too narrow a window for the hot swing.
     - blocking
     - The pair folded (R5.1, R5.2), so its source-drain voltage no longer
       falls with n1: 0.42 V at the top of the swing there (gm_dr1,
       pair_vsd_min_v). The crossing is the project's fifth corner,
       fast_hot_low_supply, where every row runs.
     - Every row at fast_hot_low_supply in the sign-off run: sink_headroom
       7.60 kT/q, function bench HD3 -61.1 dBc (extracted), model -63.5 dBc.
       Before the fold: 6.95 kT/q, -49.8 and -50.3 dBc (notes/crossings.md).
   * - R4.2 HD3 without margin at fast_hot
     - -50.4 dBc on the schematic at fast_hot against -50.
     - major
     - The re-centred capacitors lower the n1 swing; the model must take its
       curve at each corner's own n1 common mode.
     - Function bench, extracted: -62.9 dBc at fast_hot with the folded
       transconductor (-52.2 before). The model bench takes its curve at each
       corner's own n1 common mode: -64.1 dBc there.
   * - R4.3 The n1 common-mode offset is not a design handle
     - n1 sits +16, +19, +0.5, +20 mV from vcm_ref at the four corners: the
       trim current over the loop's transconductance.
     - major
     - The CMFB pair is matched and both its loads are cascoded diodes, and the
       trim pair's ratio centres the loop. The room at cold_fast_passives now
       comes from vcm_ref itself (the bias cell's R0 257 um, vcm_ref 0.263 V
       there), not from an offset (notes/gm-fold-cm-reference.md).
     - Row cm_centring (gm_dr1, within 3 mV) at every corner: -0.8 to +1.6 mV
       in the sign-off run; sink_headroom 7.18 kT/q at cold_fast_passives.
   * - R4.4 Capacitor bookkeeping and the p-n coupling
     - Drawn units plus listed parasitics do not match the extracted values
       once the 22-42 fF couplings between the two sides are counted.
     - major
     - The core bench measures each node's differential capacitance directly
       (both sides driven in antiphase), so the coupling counts as it acts.
     - core bench: C1 2564, C2 578, C3 623 fF, Cr 215.5-216.3 fF at tt
       (extracted, C1 with the transconductor's 189 fF).
   * - R4.5 One-unit sensitivity misstated
     - One more unit on C2 or C3 gives 0.28 dB of peaking, not over 0.35 dB.
     - minor
     - circuits/core.spice's comment corrected.
     - The z-domain calculation behind notes/core-ratios-extracted.md.
   * - R4.6 Gain figures were schematic
     - The extracted Cr lowers the passband gain by ~0.65 dB.
     - minor
     - Recorded; Gm is not raised to win it back (it would cost HD3).
     - Rows function and function_tt, extracted: 4.9 to 7.7 dB with the
       folded transconductor, whose lower output conductance raised the gain.
   * - R4.7 Noise rises about 2 dB
     - The sinks' noise referred through a 30 % lower Gm.
     - minor
     - Recorded.
     - noise_estimate (stretch): 72 to 88 uV rms against 60 to 72 before. With
       the folded transconductor 125 to 154 uV rms: the boosters and PMOS
       sources add noise at n1 (notes/gm-fold-booster-noise.md).
   * - R4.8 The core-alone spread cannot stand for the f3db row
     - The core bench holds one transconductor load at every corner and has
       no input pole.
     - minor
     - None needed: the f3db row is the whole filter's, on the extracted core.
     - Row f3db, extracted, at every corner.
   * - R5.1 The fold node's sinks take part of the signal current
     - A sink held at 3 kT/q has about 0.05 I/UT of output conductance against
       the cascode's source conductance: 7-14 % of the pair's current stays in
       the sinks, and Gm set without it falls short.
     - major
     - Each NMOS cascode's gate is driven by a booster (a PMOS-input amplifier,
       5 uA) that holds its fold node at the sink reference's drain voltage.
       Without boosters the share read 10-33 % and the block -54 to -61 dBc at
       tt (notes/gm-fold-share-distortion.md). gm_dr1 measures the share from
       the pair's and the cascodes' own drain currents, and Gm (70.8 uS at tt)
       is read with it counted. The sense resistors' switching belongs to the
       bandwidth modes (not built).
     - Row fold_share (at most 5 %) at every corner: 0.51 to 0.75 % in the
       sign-off run. The planted fault tests/faults/gm_fold_cascode_gate_ncas.patch
       (one cascode's gate on ncas) reads 14 to 25 % and fails it.
   * - R5.2 The fold buys room, not linearity
     - At tt and cold_fast_passives the pair's own curve set -59.5 and
       -58.3 dBc before the fold, and the fold changes neither.
     - major
     - The freed room went to a more linear pair: w/l 400 at 0.5 um, near weak
       inversion, 10.4 kOhm of degeneration (most of 1/Gm) and 37.5 uA tails,
       a quarter more. The block draws 165 uA against 100 before.
     - Row gm_hd3 (at most -62 dBc) at every corner: -63.0 dBc worst, at
       cold_fast_passives; -69.0 dBc at hot_slow_passives (make crossings,
       notes/crossings.md). Rows hd3_transistors (function bench, at most
       -56 dBc, extracted) and hd3_model_margin (model, at most -58 dBc).
   * - R6.1 The trim pair sets most of the offset
     - The trim pair (24 of each fold node's 54 uA, l = 1 um) gives 2.3 mV of
       input offset on its own, 63 % of the variance of the measured 2.80 mV,
       and one slice would near 4 mV.
     - major
     - The trim pair carries about 6 uA (11 % of the fold node's current) at
       l = 2.5 um, 19 fixed sink units carry the rest, and the CMFB's loop gain
       comes from its amplifier (MCX). Tails and sources are 4 um long
       (notes/gm-trim-offset.md, notes/gm-slice-offset.md).
     - Rows gm_offset_sigma (block bench, at most 2 mV): 1.61 mV, and
       offset_sigma_design (whole filter, at most 2 mV): 1.82 mV over the
       30 fixed seeds in the sign-off run. Row cmfb_margin (at least 55
       degrees): 58.5 degrees worst in the sign-off run. One slice:
       2.21 mV (gm_slice_offset, signoff sim on commit 905a8f7; no row until
       the slices).
   * - R6.2 The boosters' loops are nearly unstable
     - Measured by the review on the held copy: booster phase margin 14, 20
       and 21 degrees at tt, fast_hot and fast_hot_low_supply, and the
       fold-to-n1 current transfer peaking +7.4 dB at 40 MHz at tt.
     - blocking
     - Boosters of 10 uA with 60u/1u inputs and 6u/6u loads, and 250 fF in
       series with 22 kOhm at each output (notes/gm-booster-loop.md). The
       held copy's AC bench benches/blocks/gm_boost.sp, and the fault
       tests/faults/gm_booster_inputs_swapped.patch on booster_hold. The
       slower start-up that the longer sink and mirror lines brought at the
       cold corners is mended (notes/gm-startup-cold.md).
     - Rows booster_margin (at least 60 degrees): 68.0 to 72.1 degrees,
       fold_transfer_peaking (at most 0.3 dB): 0.15 to 0.27 dB, booster_hold (within
       5 mV): within 0.79 mV in the sign-off run (schematic). rejection_30mhz:
       43.82 to 45.98 dB (extracted). The fault puts the fold node off xsd and misses
       booster_hold; caught in the sign-off run.
   * - R6.3 The model cannot see R6.2
     - With DC curves behind one input pole the model read 1.4 to 3.0 dB more
       30 MHz rejection than tone30.
     - major
     - benches/model/op.sp sweeps the held transconductor from 10 kHz to
       2 GHz, and the model's linear response takes that Gm(f) in place of
       the pole. tone30 and function are paired benches
       (benches/paired_bench.py) that run the whole filter and the model at
       the same corner. tone30 reads its held reference and its tone in one
       window (notes/deck-windows.md).
     - Row rejection_agreement (at most 1 dB) at every corner: 0.69, 0.74, 0.71, 0.48, 0.73 dB at
       tt, slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply in
       the sign-off run.
   * - R6.4 A 2.5 us bw 10 deck reads during start-up
     - sref's large gate fed by 2.5 uA settles only after about 2.4 us at
       slow_cold.
     - major
     - Belongs to the bandwidth modes, not built yet. At the one rate built,
       the fold-node followers onto sref charge that line after a supply
       ramp; with the 10 uA reference flowing from the ramp's start, the
       output comes up about 200 ns after it at tt and 300 ns at the cold
       corners (CI run of 905a8f7, schematic blocks with the core extracted;
       notes/gm-startup-cold.md). With a reference that rises with
       the supply, it comes up later.
     - None yet: the bw 10 deck comes with the bandwidth modes.
   * - R6.5 No circuit fault moves a figure of the model
     - The degeneration fault stopped the model bench at slow_cold, where the
       switch nodes left its -0.3 to +0.3 V table.
     - major
     - The model bench tabulates the switches and the follower from 0.3 V
       under vss to 0.3 V over vdd, and the transconductor over +-1.2 V of
       node difference (notes/fault-degeneration-model-row.md).
     - The fault tests/faults/gm_degeneration_tenth.patch on row hd3 (model)
       at every corner: -17.2, -2.6, -18.3, -14.1 and -18.1 dBc at tt,
       slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply (the
       model bench on a patched copy); caught in the sign-off run.
   * - R6.6 The ADC's held samples carry -39 dBc at cold_fast_passives
     - A minimum transmission gate cannot track a 0.6 to 0.85 V output from
       1.08 V when cold.
     - major
     - The testbench's sampler is a bootstrapped 3 um NMOS switch
       (benches/sampler.spice), with a block bench of its Ron and hold error
       (benches/blocks/sampler.sp). The datasheet gives the output range and
       the Ron that the ADC's switch needs.
     - Row hd3_held (at most -56 dBc) at every corner: -63.54, -62.55, -61.79, -56.59, -59.48 dBc at tt,
       slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply in the
       sign-off run (extracted), beside hd3_transistors, -63.98 to -56.65 dBc.
   * - R6.7 The model's HD3 is too good at the cold corners
     - The model reads 5 to 7 dB less HD3 than the transistors at slow_cold and
       cold_fast_passives.
     - major
     - Three terms were measured (the switches' channel charge, the core,
       follower and sampler alone, and the transconductor driven along the
       filter's own n1 waveforms); the transconductor's dynamic response to
       the 160 MHz node steps dominates at cold_fast_passives
       (notes/model-hd3-cold-corners.md). The term is not in the model yet.
       On the boosters' transconductor, n1's output capacitance against node
       voltage, tried on a scratch copy of the model, takes the gap at
       cold_fast_passives to 2.51 dB but leaves 6.94 dB at slow_cold; it is
       not in the model either.
     - Row hd3_agreement (at most 3 dB) at every corner: 3.02, 6.61, 1.42, 6.81, 3.46 dB at tt,
       slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply in the
       sign-off run; missed by 3.02 dB at tt, 6.61 dB at slow_cold, 6.81 dB at cold_fast_passives, 3.46 dB at fast_hot_low_supply and listed in signoff/pending.
