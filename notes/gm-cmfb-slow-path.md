# n nodes' common mode not settled in the whole filter

Symptom: whole filter at tt (benches/step.sp, function.sp), first cut: the n1
common mode still moving at the end of the deck, the step's baseline drifting
and the passband gain reading low.

Cause: in the first cut all of the sinks' current followed the CMFB, their
gates (about 9 pF over both sinks) reached from cmi through a 500 kOhm rhigh.
That slow path's pole sits near 60 kHz: after the supply ramp the sinks need
tens of microseconds to settle, while no deck may run past 2.5 us. The block
benches hid it: their .op starts at the settled point.

Fix: the sinks' 70 % share is a fixed mirror with its own diode (10 uA, no
resistor in the gate line: it settles within ~0.3 us of the ramp), and only the
trim pair stays in the loop, on its fast path (circuits/gm.spice; see
notes/gm-cmfb-centering.md for the figures at tt).
