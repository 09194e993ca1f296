# One bandwidth slice's offset by design: 2.5 mV, 3.0 on the fixed seeds

Not landed: the sizes and benches named below were run on a working copy of the
transconductor that is not in circuits/. On the whole filter that copy cost HD3 at
every corner (hd3_transistors held at cold_fast_passives by 0.14 dB) and tone30
refused its window at slow_cold and cold_fast_passives, where the output tone was
not steady, so rejection_30mhz, a row met with the circuits as they are, had no
figure there. circuits/gm.spice keeps the boosters and trim pair of commit
0d2461b, and signoff/pending lists the work.

For the later bandwidth work (no row yet). benches/blocks/gm_slice_offset.sp
carries a scaled copy of circuits/gm.spice as it stands with this note: the
sliced group (pair 50u/0.5u, tails 36u/4u, each a quarter of the full area, and
RS four times as long, 41.6 kOhm), every other current a quarter of the full
block's on unchanged devices (sinks, sources, trim pair, boosters, cascode biases
and CMFB amplifier mirror a second diode fed 2.5 uA; the tails mirror ib, fed
10 uA by the bias cell), and n1 on the core's DC load for one slice,
4 x 28.9 kOhm across. The copy is written out from the netlist, so it must be
written out again when the netlist changes.

`signoff sim signoff/bierot.toml gm_slice_offset --corner tt --samples 30`
(schematic, the 30 fixed seeds of the offset rows):

    gm_slice_offset tt mismatch: ... gm_us=16.058..16.136, offset_mv=-7.1191..6.6432(sigma 3.03), cm_err_mv=-7.4518..7.7935(sigma 3.87)

sigma 3.03 mV of input-referred offset, against the 3 mV that the plan
allows a slice by design. 500 seeds of the same deck (ngspice, the run folder's
deck with seeds 1 to 500) give 2.50 mV, so the 30 fixed seeds draw high, as they
do for the full block (1.91 mV against 1.64, notes/gm-trim-offset.md). Without
mismatch the slice reads Gm 16.1, 15.9, 16.0, 18.1 and 15.9 uS at tt,
slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply (a quarter of
the full block's 70.5 uS would be 17.6 uS: the quarter-current sinks and
cascodes take a larger share), with the n1 CM within 0.7 mV of vcm_ref.

Reading: a slice's offset is about 1.5 times the full block's (2.50 against
1.64 mV on 500 seeds), where a slice of everything would give 2 (a quarter of
the area throughout). The split by device was not measured for the slice; for
the full block it is in notes/gm-trim-offset.md. To reach 3 mV on the fixed
seeds with margin, the sinks' or the trim pair's share would have to fall, as
for the full block.

Landed. On the boosters' final sizes (60u/1u inputs, the copy in the bench
updated with them) `signoff sim signoff/bierot.toml gm_slice_offset --corner
tt --samples 30` reads an offset sigma of 2.21 mV (schematic).
