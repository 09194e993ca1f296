Design review
=============

bierot's plan was reviewed before any circuit was drawn (DR1 to DR8), again
after a second reading of the plan (R2.1), on the first cut of the whole filter
(R3.1 to R3.5), and once more on the changes that closed the corners (R4.1 to
R4.8: the cascoded sinks, the bias and follower resizing and the capacitor
split of the drawn core). Each reviewer had only the specification and the plan
or the change in question, and reported faults with a failing case. This table
keeps the result.

Severity: *blocking*, a specification row fails; *major*, a row passes without
margin or on a false measurement; *minor*, a budget, record or comment is
wrong. "Extracted" figures come from the drawn core (layout/core.py, extracted
with C only) inside the whole filter; "schematic" figures from the blocks'
netlists. "The sign-off run" is ``signoff run signoff/bierot.toml`` on the
commit that carries this table; ``signoff sim ... --samples 0`` runs one bench
without mismatch.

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
     - vcm_ref = 0.12 V + 7 kT/q (circuits/bias.spice). The sinks now sit under
       a cascode, with the n1 common mode set a little above vcm_ref.
     - Row sink_headroom (gm_dr1) at every corner: 7.13 to 7.97 kT/q in the
       sign-off run. The function bench's transistor HD3 (extracted): -58.0,
       -59.0, -52.2, -55.1 dBc at tt, slow_cold, fast_hot, cold_fast_passives.
   * - DR2 The model's HD3 would not see DR1
     - A gm curve at fixed v(n1) has no sink term.
     - major
     - gm_dr1 sweeps vid and v(n1) over each corner's node range.
     - The model bench takes I(vid, v(n1)) over each corner's node range
       (benches/model/op.sp) and the model integrates it phase by phase;
       tests/test_model.py checks a known sink tail against a quasi-static
       reference. Row hd3 (model): -58.2, -60.2, -52.5, -56.3 dBc at tt,
       slow_cold, fast_hot, cold_fast_passives in the sign-off run.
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
     - Fixed sinks 496 um^2 a side under a cascode, trim devices 66 um^2.
     - Row offset_sigma (30 fixed-seed samples, extracted): 1.31 mV in the
       sign-off run, 1.06 mV with the first cut's transconductor.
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
       reads 0.243 V there; the CMFB holds n1 20 mV above it.
     - Every row at cold_fast_passives; sink_headroom 7.13 kT/q and
       follower_headroom 0.235 V there in the sign-off run.
   * - R3.1 Rejection margin 0.4 dB before any plate parasitic
     - tone30 40.4 dB at cold_fast_passives with ~27 uS on n1 and C1 2.7 pF.
     - major
     - The loss itself fell to 6.5-7.7 uS a side (cascoded sinks), and the
       ratios were re-centred for it by a z-domain calculation, then on the
       extracted core.
     - Row rejection_30mhz, extracted: 43.0 to 44.7 dB over the four corners
       in the sign-off run (the 43 dB aim met, with nothing to spare at
       cold_fast_passives). tone30 now reads a window whole in
       rotation laps (notes/tone30-ring-pattern.md).
   * - R3.2 HD3 misses -50 dBc at fast_hot on the transistors
     - -45.1 dBc: the pair's Vsd 0.11 V at the top of the swing, n1 15 mV
       under vcm_ref.
     - blocking
     - Pair at w/l 25 (its sources sit higher), sinks cascoded (Gm 69 uS for
       the same gain), the fixed sinks' reference diode cascoded like them.
     - Function bench, extracted: -52.2 dBc at fast_hot, -55.1 at
       cold_fast_passives; the -53 dBc aim is missed at fast_hot after seven
       recorded attempts (notes/gm-fast-hot-headroom.md). Row hd3 (model):
       -52.5 dBc at fast_hot.
   * - R3.3 CMFB phase margin read with the loop unloaded
     - The L/C break left cmo without the trim gates: 73.3 deg read, 60.8
       with the load kept.
     - major
     - Two injections at the break (benches/loopgain.ctl), tested on a loop of
       known gain (tests/test_loopgain.py); the break's DC path made
       well-conditioned and every node given 1 TOhm
       (notes/cmfb-break-conditioning.md).
     - Row cmfb_stability, extracted: 65.4 to 67.3 deg at 2.6 to 3.3 MHz.
   * - R3.4 CI takes 48 minutes and will grow
     - reltol 1e-4 on every run, 40 mismatch runs, more benches to come.
     - major
     - The whole-filter transients run at reltol 1e-3 at 85 C; at -40 C and
       on some mismatch samples at 27 C the kit's flip-flops need 1e-4
       (notes/sim-speed.md). Faults aimed at an operating-point bench and at
       LVS.
     - The CI run's time, in the closing record of each landing.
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
     - Not mended: the crossing is outside the sign-off's corners. It is
       listed in signoff/pending with its figures.
     - make crossings (notes/crossings.md): gm_dr1 6.95 kT/q and block HD3
       -51.9 dBc at ff, 85 C, 1.08 V; the whole filter's function bench
       there gives -49.8 dBc (extracted).
   * - R4.2 HD3 without margin at fast_hot
     - -50.4 dBc on the schematic at fast_hot against -50.
     - major
     - The re-centred capacitors lower the n1 swing; the model must take its
       curve at each corner's own n1 common mode.
     - Function bench, extracted: -52.2 dBc at fast_hot. The model bench takes
       its curve at each corner's own n1 common mode: -52.5 dBc there.
   * - R4.3 The n1 common-mode offset is not a design handle
     - n1 sits +16, +19, +0.5, +20 mV from vcm_ref at the four corners: the
       trim current over the loop's transconductance.
     - major
     - None yet; vcm_ref's constant part still follows the resistor corner.
       The offset is printed (gm_dr1 cm_err_mv) at every corner.
     - gm_dr1 in the sign-off run; sink_headroom holds 7.13 kT/q at
       cold_fast_passives.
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
     - Rows function and function_tt, extracted: 4.5 to 6.7 dB.
   * - R4.7 Noise rises about 2 dB
     - The sinks' noise referred through a 30 % lower Gm.
     - minor
     - Recorded.
     - noise_estimate (stretch): 72 to 88 uV rms against 60 to 72 before.
   * - R4.8 The core-alone spread cannot stand for the f3db row
     - The core bench holds one transconductor load at every corner and has
       no input pole.
     - minor
     - None needed: the f3db row is the whole filter's, on the extracted core.
     - Row f3db, extracted, at every corner.
