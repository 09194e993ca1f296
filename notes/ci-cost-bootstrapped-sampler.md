# The bootstrapped sampler raised every whole-filter deck's cost

Symptom: in the clean-clone CI run of commit da3b710 an offset sample took
5.4 CPU-minutes (30 samples, 163 CPU-minutes in all), a step run about 8.4 and
a function run about 14, against about 4.4, 5.6 and 8.6 before, although the
offset and step decks simulate 15 and 12 % less time
(notes/deck-windows.md). Figures from `ps` sampled every 10 s during that run.

Cause: the testbench's sampler (benches/sampler.spice) is now a bootstrapped
switch of 12 transistors a side, and each track start kicks the follower's
output by 32 to 44 mV in under 0.5 ns, 40 million times a second. Those edges,
not the rotation alone, now set ngspice's time step in every deck that
includes benches/common.spice. Holding the earlier transmission gate in track
had saved only 2.5 % (offset deck at tt, plain ngspice: 20,617 against 21,176
accepted points), because its edges were gentle.

Not mended: the offset, step and tone30 decks read the continuous outputs, not
the held samples, so a sampler held in track (its switch closed, its 1 pF
load kept) would load them as the ADC does while it tracks, at about the old
cost. That change needs its own check of f-3dB, peaking, rejection and offset
against the switching sampler before it lands.
