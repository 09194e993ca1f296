# Folded transconductor: the boosters doubled the noise estimate

Symptom: benches/noise.sp read vn_in_uvrms = 182.8 uV rms at tt with the first
boosted fold (booster pair 10u/1u, loads 2u/2u, fold nodes at 3.4-3.6 kT/q),
against 86.1 uV rms before the fold (`signoff sim signoff/bierot.toml noise --corner tt --samples 0`,
core extracted, the rest schematic).

Cause: each booster's input noise is written onto its fold node, and the fold
node's sinks turn it into current at n1 through their output conductance,
about 0.04 I/UT at 3.5 kT/q. ngspice's per-device noise totals (the run
folder's deck with `print all` after the noise analysis) put the boosters' four
input devices at 40 % of the output noise power and their NMOS loads at 20 %,
most of it flicker noise of the small devices.

Fix: booster inputs 40u/2u and loads 4u/4u, and the ncas diode at 2.5 um, which
lifts the fold nodes to 3.7-4.1 kT/q and lowers the sinks' output conductance.
The estimate reads 148.8, 147.9 and 153.4 uV rms at tt, slow_cold and fast_hot
(`signoff sim signoff/bierot.toml noise --corner tt,slow_cold,fast_hot --samples 0`).
The block's HD3 improved with it (gm_dr1 at cold_fast_passives -63.0 dBc, at
fast_hot_low_supply -64.4). Still open: the estimate is 1.7 times the one before
the fold. The PMOS sources, the sinks' larger current and the boosters all add
to it. A booster tail of 4 units with the same devices gave 140 uV rms for 10 uA
more, and a 2 um ncas diode 137 uV rms. That diode leaves the cascodes 2.3 kT/q
at cold_fast_passives, where HD3 read -61.6 dBc (with the 4-unit tail).
