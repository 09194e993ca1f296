# Folded transconductor: PMOS source cascodes short of room at 1.08 V, 85 C

Symptom: benches/blocks/gm_dr1.sp read src_casc_vsd_min_v = 0.11 V at
fast_hot_low_supply and 0.10 V at hot_slow_passives: the PMOS source cascodes
near the edge of saturation at the top of the node range (n1 CM + 0.12 V).

Cause: their gate bias pcas came from one sink unit through a PMOS diode of
w=1u l=8u, whose large overdrive left the main source devices 0.50 V of
source-drain voltage where 0.2-0.3 V is enough.

Fix: the diode at w=1u l=3u. The sources keep 0.24-0.31 V and their cascodes
at least 0.28 V at every corner (`signoff sim signoff/bierot.toml gm_dr1 --corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply --samples 0`
and benches/crossings.toml at hot_slow_passives, schematic). Note that the
sources' lower drain voltage moves their mirror ratio by about 2 %, which the
trim pair's ratio takes up.
