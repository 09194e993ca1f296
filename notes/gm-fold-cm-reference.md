# n1 common mode on vcm_ref: the sinks short of room at cold_fast_passives

Symptom: once the new CMFB put the n1 common mode on vcm_ref (cm_err_mv -1.4),
benches/blocks/gm_dr1.sp read sink_vds_min_ut = 6.08 kT/q at
cold_fast_passives, against at least 7, and 6.9-7.0 at slow_cold and
fast_hot_low_supply.

Cause: the earlier circuit reached 7 kT/q there only through a deliberate CM
offset of about 20 mV above vcm_ref (notes/gm-cmfb-centering.md). vcm_ref's
constant part V0 = I0 R0 follows rppd, which is 10 % low with fast passives, so
vcm_ref was 0.243 V at cold_fast_passives where 0.2606 V is needed.

Fix: R0 in circuits/bias.spice from 206 um to 257 um (106 to 133 kOhm), so
vcm_ref is 0.325, 0.287, 0.362, 0.263, 0.355 and 0.377 V at tt, slow_cold,
fast_hot, cold_fast_passives, fast_hot_low_supply and hot_slow_passives
(`signoff sim signoff/bierot.toml bias_dc --corner ... --samples 0` and
benches/crossings.toml for the last, schematic). The n1 CM then sits at most
1.7 mV from it, and sink_vds_min_ut reads 7.18 kT/q or more everywhere
(notes/gm-fold-attempts.md, attempt 12). The
common mode is about 20 mV higher than before at the hot corners. The follower
bench (n3 held at 0.38 V) and the bias bench read the same as before apart
from vcm_ref.
