# bierot: review table

The project's table of the findings of the plan's design review (DR1 to DR8)
and of its second review (R2.1), with the run or test that covers each now, or
the part of the plan that will. "Schematic" means the blocks' SPICE netlists
with junction areas and estimated wire loads; no block is drawn yet. Each
figure names the command that made it; `signoff sim ... --samples 0` runs a
bench at one corner without mismatch. The model, the drawn core, the
sequencer's Icarus bench and the flow are not built: what they will cover is
in the last column, and each stands in signoff/pending.

| finding | failing case in short | fix in the design | covered now by | still to come |
|---|---|---|---|---|
| DR1 the sinks' drain-voltage tail sets HD3 | sinks at 3-4 kT/q at the lowest node excursion give HD3 near -30 dBc | vcm_ref = 0.12 V + 7 kT/q, rising with temperature (circuits/bias.spice); sinks at most 30 uA a side in weak inversion, half of it a fixed mirror, half a CMFB trim pair (circuits/gm.spice); follower shift 0.49 V at ss, -40 C, 1.08 V | `make dr1` and benches/blocks/gm_dr1.sp at all four corners, recorded in notes/gm-dr1-record.md: the sinks keep 7.2, 8.1 and 7.1 kT/q at tt, slow_cold and cold_fast_passives, 6.6 at fast_hot (open: the CM sits 15 mV under vcm_ref there); the project's row sink_headroom holds it at every corner; the function bench prints the transistors' HD3 at every corner | the model's hd3 row (model not built) |
| DR2 the model's HD3 would not see DR1 | a gm curve taken at fixed v(n1) has no sink term | gm_dr1 gives the block's current over vid and over v(n1) across the node range | gm_dr1's grid (vid +-0.1 V, each node +-0.12 V) and its HD3 along the closed loop's own trajectory | the model solves the node voltages implicitly; its test with a known sink tail; both HD3 figures side by side (model not built) |
| DR3 scaling all capacitors cannot re-centre the corner | ~20 fF riding on each rotating capacitor does not scale | circuits/core.spice draws Cr = 180 fF and C1..C3 less their nodes' estimated parasitics; C1 re-centred alone for the loss on n1 (notes/core-c1-recentre.md) | step and tone30 at every corner on the schematic (signoff run) | step and tone30 on the extracted core; the datasheet's parasitics table (core not drawn) |
| DR4 the sinks need far more area | 300 um^2 sinks give 2.7-3.7 mV alone | sinks 264 um^2 (fixed half) beside a 200 um^2 trim device a side, fed from one mirror; pair 100 um^2; tails 115 um^2 | offset_sigma row, 30 fixed-seed samples at tt: sigma 1.06 mV in the clean-clone CI sign-off run (schematic) | a per-block offset breakdown in the datasheet |
| DR5 the TG PMOS never conducts; the core had no vdd | nodes at 0.1-0.45 V leave the switch PMOS off, wells untied | vdd port on bierot_core; NMOS 3 um conducts; minimum PMOS | benches/blocks/tg_ron.sp: Ron over the node range (`make crossings`) | the core's LVS (core not drawn) |
| DR6 the one-hot ring can stick | pd or a mistimed reset leaves 000000 or 000011 forever | rtl/seq.sv: s0 <= NOR(s0..s4), rst_n asserted at once and released through two flops, pd gates the clock with sg13g2_lgcp_1 and drops en | benches/blocks/seq_tran.sp on the synthesised netlist; notes/seq-powerup-without-reset.md (five forced start states, one-hot within 5 clocks); every filter deck starts from a supply ramp with rst_n low | the Icarus bench from all 64 states with pd toggled and rst_n released at each clock offset (sequencer bench not built) |
| DR7 the stability bench's operating point was undetermined | .op may land on a mid-rail flop state | rst_n held low through .op and .ac; the deck stops unless exactly one p is high | benches/cmfb.sp (cmfb_stability row): phases_closed = 1 at every corner of the sign-off run | |
| DR8 benches that push the nodes to their edge misread | a full-scale reference or a 50 mV step reads large-signal figures | reference from a +-10 mV held input; a 40 mV differential step | benches/tone30.sp, benches/step.sp; benches/*_post.py tested on signals of known answer (tests/test_post.py) | |
| R2.1 cold silicon with fast passives overruns the node range | ss, -40 C, 1.08 V with passives 10 % low: gain ~2.47, +-0.12 V about a 0.23 V CM leaves the sinks 5.5 kT/q and the follower's source 0.15 V | vcm_ref = 0.12 V + 7 kT/q budgets +-0.12 V at every temperature; at this crossing it reads 0.245 V (benches/blocks/bias_dc.sp), 15 mV under the 0.26 V aimed at, as rppd is low there; the n1 CM sits 18 mV above it (the CMFB's residual), which is what keeps the sinks at 7.1 kT/q. The follower shifts 0.49 V and leaves its source 0.21 V with n3 at 0.38 V (benches/blocks/follower_dc.sp) | the crossing is the project's fourth corner, cold_fast_passives (signoff/bierot.toml), so every row holds there; at it gm_dr1 gives 7.1 kT/q and a block HD3 of -54.9 dBc (notes/gm-dr1-record.md); rows sink_headroom and follower_headroom keep the case | the model's HD3 at this corner (model not built) |
