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
(`signoff sim build/sampler/trial.toml sampler blk_tg --corner
tt,slow_cold,cold_fast_passives --samples 0 -j 2 --out build/sampler/blk3`,
a scratch configuration that also runs benches/blocks/sampler.sp on the old
gate, schematic).

Fix: benches/sampler.spice, a bootstrapped NMOS switch (3 um / 0.13 um)
whose gate is lifted by a 0.12 pF bootstrap capacitor while it tracks. Its
Ron is 0.30 to 0.80 kOhm from 0.45 V to 0.9 V at every corner, and rises by
at most 46 % across that span (`signoff sim signoff/bierot.toml sampler
--corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply
--samples 0 -j 1 --out build/sampler/blk_final3`, schematic). A first sizing
with a 5 um switch and 0.4 pF had 0.16 to 0.26 kOhm but pulled the
follower's output down by 60 to 72 mV at each track start (run blk3 above),
and the whole filter's continuous HD3 at tt read -63.5 dBc (`signoff sim
signoff/bierot.toml function --corner tt,slow_cold --samples 0 -j 2 --out
build/sampler/fn1`, core extracted), against -64.4 dBc with the final sizing
below. The smaller switch halves the kick (32 to 44 mV).

With it, the held samples' HD3 is -64.1, -63.2, -62.6, -56.6 and -60.2 dBc at
tt, slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply, against
-64.4, -63.4, -63.0, -56.6 and -60.3 dBc on the continuous output
(`signoff sim signoff/bierot.toml function --corner
cold_fast_passives,slow_cold,tt,fast_hot,fast_hot_low_supply --samples 0 -j 2
--out build/sampler/fn2`, core extracted). The row hd3_held holds the held
figure at every corner.
