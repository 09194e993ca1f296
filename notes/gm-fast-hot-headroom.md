# Sinks' headroom and HD3 at fast_hot (open)

Symptom: row sink_headroom (benches/blocks/gm_dr1.sp) misses at fast_hot:
6.56 kT/q against at least 7, met at the other three corners; the whole
filter's transistor HD3 (function bench) is -45.1 dBc there against -53.4 at tt
(CI sign-off run, schematic).

Cause (from the same bench): the CMFB leaves the n1 common mode 15 mV under
vcm_ref (0.322 V against 0.338 V). The sinks' mirrors, fixed and trim, gain
with the drain voltage (their diodes sit at 0.10-0.12 V there, the sinks at
0.32 V), so at balance the n side would sink more than the tails give, and the
loop's 17 dB of DC gain leaves that much error. The PMOS pair's source-drain
voltage also falls to 0.11 V at the top of the swing, which adds to HD3.

Attempts, each `signoff sim signoff/bierot.toml gm_dr1 --corner fast_hot
--samples 0` (schematic):
1. fixed share 70 %, trim 30 % (sinks 18 fingers, trim 1.8 x a 5 uA diode):
   6.12 kT/q, n1 CM 29 mV under vcm_ref, block HD3 -48.8 dBc.
2. fixed share 50 %, trim 50 %, CMFB tail 20 uA (sinks 13 fingers): 6.32 kT/q,
   CM 23 mV under, HD3 -48.1 dBc; loop gain 12 -> 17 dB.
3. sinks 12 fingers, centred at tt: 6.56 kT/q, CM 15 mV under, HD3 -47.1 dBc
   (the design now).

Not shown out of reach: the ways left are a diode whose drain sits at the n
nodes' level (a replica of the output's drain voltage), more CMFB loop gain,
and more room for the PMOS pair at ff. The row stays in signoff/pending.
