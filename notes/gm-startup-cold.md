# Start-up at the cold corners: the filter came up 200 ns late

Symptom: with the boosters' and trim pair's sizes of notes/gm-booster-loop.md,
tone30_post.py refused the output tone at slow_cold and cold_fast_passives. Its
halves over 600-1200 ns differed by 31.6 % and 16.9 % (limit 5 %). A 100 ns
sliding DFT of tone30.dat showed the output starting at about 400 ns there. At
tt, and at every corner with the transconductor of commit 0d2461b, it started
at about 200 ns. So the window caught the tail of the start-up.

Cause: two gate lines charged by their bias currents alone. The tone30 deck of
slow_cold was rerun by plain ngspice to 600 ns with the bias lines saved:

| ns | ib_gm (V) | sref (V) | fold node xp (V) | n1p (V) |
|---|---|---|---|---|
| 100 | 0.684 | 0.033 | 0.420 | 0.016 |
| 160 | 0.604 | 0.095 | 0.807 | 0.017 |
| 250 | 0.573 | 0.243 | 1.041 | 0.031 |
| 300 | 0.544 | 0.288 | 0.803 | 0.046 |
| 400 | 0.528 | 0.300 | 0.036 | 0.416 |
| 600 | 0.525 | 0.309 | 0.080 | 0.304 |

- sref is the sinks' gate line: 19 units a side at l=4u plus the reference,
  about 10 pF. Only the 15 uA of XMRF charged it, and fully only once ib_gm was
  down, so it reached its level at 300 ns. Until then the sinks were off, the
  fold nodes sat near vdd and n1 held no common mode.
- ib_gm, the gm block's PMOS mirror line, is pulled down at start-up by a PMOS
  follower from kk (MKK). At slow_cold that follower stalls near its
  threshold, about 0.6 V against the line's 0.525 V.

Fix: one NMOS follower from each fold node onto sref (MQP, MQN in
circuits/gm.spice, 1u/0.5u, drains on vdd). While the sinks are off, the fold
nodes rise and the followers charge sref. Once the sinks conduct, the fold
nodes sit at 0.08 V, under sref at 0.31 V, so the followers are off and carry
no current.

Tried and not kept: an NMOS pull-down on ib_gm, driven from kk through an
inverter, in place of MKK. It brought the filter up at about 200 ns at both
cold corners. tone30 then read 45.75 and 43.65 dB at slow_cold and
cold_fast_passives, and function's HD3 -62.83 and -56.76 dBc there. But it
acts while vdd is still ramping: the mirrors are off then only because vdd is
low, and it held ib_gm at 0.32 V at tt. After the ramp the line climbed back
to its 0.706 V through the diode alone, with a time constant of about 200 ns.
In the clean-clone CI run of commit e090389, peaking_mismatch's sample 3 then
moved 2.2 % of the step in the 100 ns before the step (limit 2 %), so the row
had no figure.

Runs, each deck of that CI run's folders rerun by plain ngspice to 500 ns with
only the bias cell's start-up devices changed:
- NMOS pull-down at tt: ib_gm is 0.639 V at 100 ns and 0.699 V at 450 ns. sref
  overshoots to 0.273 V and is still falling at 450 ns.
- PMOS follower MKK (kept) at tt: ib_gm is 0.793 V at 100 ns and 0.706 V from
  275 ns. sref is 0.238 V from 350 ns, and the output has settled by 350 ns.
- At slow_cold and cold_fast_passives with MKK, the n1 common mode reaches its
  level at about 400 ns, as it does with the NMOS pull-down. Its slew with the
  CMFB at its rail sets that time, not ib_gm.
- MKK with its bulk on its source and l=0.13u pulled ib_gm 10 mV under its
  level at tt. It did no better at the cold corners.

After, in the clean-clone CI run of 905a8f7 (schematic blocks, core
extracted): tone30 reads 45.98 and 43.82 dB at slow_cold and
cold_fast_passives, and function's HD3 -62.70 and -56.65 dBc there.
peaking_mismatch has a figure for all 10 samples (0.271 dB worst). At tt the
output comes up about 200 ns after the supply ramp starts; at the two cold
corners, about 300 ns after it.
