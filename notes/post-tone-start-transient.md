# post: a tone window too close to the tone's start reads the wrong gain

Symptom: on a first-order RC low-pass (5 MHz, written by ngspice), a coherent
200 ns window at 30 MHz that began 10 ns after the tone started gave a tone
gain 0.3 dB high; begun 150 ns after the start, it was within 0.01 dB of
20 log10(1/sqrt(37)).

Cause: the filter's own response to the tone's start (a decaying exponential
here; a 4 MHz ring for the filter's Q = 1 pair, whose envelope decays in about
80 ns) is not periodic in the window, so it leaks into the tone's bin.

Fix: tone30_post.py takes VOD over each half of --tone as well (both halves
coherent) and fails when they differ by more than 5% of VOD (the RC case above
showed 6.7%; 0.1 dB of error shows about 4%). The tone30 deck has to start its
window several decay times (at least about 300 ns) after the tone starts, or
ramp the tone in.
