# n nodes' common mode not settled in the whole filter

Symptom: whole filter at tt, first cut: the n1 common mode had not settled
by the end of a deck, so the figures were read on a moving operating point.

Cause: in the first cut all of the sinks' current followed the CMFB, their
gates (about 9 pF over both sinks) reached from cmi through a 500 kOhm rhigh.
That slow path's pole sits near 60 kHz: after the supply ramp the sinks need
tens of microseconds to settle, while no deck may run past 2.5 us. The block
benches hid it: their .op starts at the settled point.

Fix: half of the sinks' current is a fixed mirror with its own diode (10 uA,
no resistor in its gate line), and only the trim pair stays in the loop, on its
fast path (circuits/gm.spice; figures in notes/gm-cmfb-centering.md). In the
CI sign-off run (tone30 at tt, schematic) the outputs' common mode is 9 mV
under its final 718.5 mV at 0.45 us, where the first reference window starts,
and within 2 mV at 0.6 us; the differential figures are unaffected to the
extent the transconductor's Gm is (gm_var_pct 0.13 % over +-0.24 V of v(n1)).
