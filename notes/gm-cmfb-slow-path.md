# n nodes' common mode not settled in the whole filter

Symptom: whole filter at tt, first cut: the n1 common mode had not settled
by the end of a deck, so the figures were read on a moving operating point.

Cause: in the first cut all of the sinks' current followed the CMFB, their
gates (about 9 pF over both sinks) reached from cmi through a 500 kOhm rhigh.
That slow path's pole sits near 60 kHz: after the supply ramp the sinks need
tens of microseconds to settle, while no deck may run past 2.5 us. The block
benches hid it: their .op starts at the settled point.

Fix: most of the sinks' current (about half in the first sizing, 24 of 30 uA
now) is a fixed mirror with its own diode, with no resistor in its gate line,
and only the trim pair stays in the loop, on its fast path (circuits/gm.spice;
figures in notes/gm-cmfb-centering.md). In the CI sign-off run (tone30 at tt,
schematic) of that first fixed-share sizing, the outputs' common mode was 9 mV
under its final 718.5 mV at 0.45 us, where the first reference window starts,
and within 2 mV at 0.6 us.

The same fault came back once with the fixed share at l=8u: about 4000 um^2
of gate on sref, charged by the 7.5 uA reference, left the n1 CM at 0.41 V at
0.6 us at slow_cold against 0.292 V settled, so the function bench's window
(0.8-1.8 us) was read on a moving CM. The fixed share is now at l=4u (about
1170 um^2 on sref). A transient of gm_dr1's closed-loop copy from a 100 ns
supply ramp (ngspice, schematic) puts the CM within 1.3 mV of its settled
value at 0.6 us at tt, 2.6 mV at slow_cold and 0.2 mV at fast_hot, and within
0.6 mV at 0.8 us at all three.
