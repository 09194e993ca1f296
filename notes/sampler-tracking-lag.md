# Bench sampler: the held samples were distorted at -40 C

Symptom: the function bench's held differential samples gave HD3 of -49.3 dBc
at slow_cold and -39.1 dBc at cold_fast_passives, against -63.9 and -56.8 dBc
on the continuous output (CI run of 0d2461b, schematic blocks, core extracted).

Cause: the bench's sampler was a transmission gate (NMOS 2 um, PMOS 4 um, both
0.13 um) into 1 pF. At ss, -40 C and 1.08 V the two thresholds add up to more
than the supply, and the outputs sit at 0.61 to 0.85 V, so the NMOS is off over
most of the range and the PMOS is barely on at its bottom. Its Ron ran from
1.25 kOhm at the top of the range to 14.2 kOhm at the bottom, and the lag at
the hold edge followed the level. The sampler block bench on that gate gives
a held HD3 of -38.3 dBc at slow_cold and -40.1 dBc at cold_fast_passives
(`signoff sim build/sampler/trial.toml blk_tg --corner tt,slow_cold,cold_fast_passives
--samples 0 -j 2`, a scratch config that runs benches/blocks/sampler.sp on the
old gate, schematic follower).

Fix: benches/sampler.spice, a bootstrapped NMOS switch (3 um / 0.13 um) whose
gate is lifted to about in + 0.8 vdd by a 0.12 pF capacitor while it tracks.
Its Ron is 0.30 to 0.80 kOhm from 0.45 V to 0.9 V at every corner, and
rises by at most 46 % across that span (`signoff sim signoff/bierot.toml
sampler --corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply
--samples 0 -j 1 --out build/sampler/blk_final3`, schematic). A first sizing with a 5 um switch
and 0.4 pF gave 0.16 to 0.26 kOhm but pulled the follower's output down by
60 to 72 mV at each track start, and the whole filter's continuous HD3 at tt
fell from -65.7 to -63.5 dBc (`signoff sim signoff/bierot.toml function
--corner tt,slow_cold --samples 0 -j 2 --out build/sampler/fn1`, core
extracted); the smaller switch halves that kick.
