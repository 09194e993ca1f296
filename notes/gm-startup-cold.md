# Start-up at the cold corners: the filter came up 200 ns late

Symptom: with the boosters' and trim pair's sizes of notes/gm-booster-loop.md,
tone30_post.py refused the output tone at slow_cold and cold_fast_passives: its
halves over 600-1200 ns differed by 31.6 % and 16.9 % (limit 5 %). A 100 ns
sliding DFT of tone30.dat showed the output starting at about 400 ns there,
against about 200 ns at tt and at every corner with the transconductor of commit
0d2461b, so the window caught the tail of the start-up.

Cause: two gate lines charged by their bias currents alone. The tone30 deck of
slow_cold rerun by plain ngspice to 600 ns with the bias lines saved read:

| ns | ib_gm (V) | sref (V) | fold node xp (V) | n1p (V) |
|---|---|---|---|---|
| 100 | 0.684 | 0.033 | 0.420 | 0.016 |
| 160 | 0.604 | 0.095 | 0.807 | 0.017 |
| 250 | 0.573 | 0.243 | 1.041 | 0.031 |
| 300 | 0.544 | 0.288 | 0.803 | 0.046 |
| 400 | 0.528 | 0.300 | 0.036 | 0.416 |
| 600 | 0.525 | 0.309 | 0.080 | 0.304 |

- ib_gm, the gm block's PMOS mirror line (tens of pF at l=4u), was pulled down
  by a PMOS follower from kk, which stalls at its threshold: 0.6 V at slow_cold
  against the line's 0.525 V, so the last 80 mV took 10 uA alone.
- sref, the sinks' gate line (19 units a side at l=4u and the reference, about
  10 pF), was charged by the 15 uA of XMRF alone, and only fully once ib_gm was
  down: it reached its level at 300 ns. Until then the sinks were off, the
  fold nodes sat near vdd and n1 held no common mode.

Fix:
- Bias cell: kk drives an inverter (MKI/MKJ) and an NMOS pull-down MKK on
  ib_gm, in place of the PMOS follower. In pd kk is at vdd, so kkb is at vss and
  MKK is off.
- Transconductor: one NMOS follower from each fold node onto sref (MQP, MQN,
  1u/0.5u, drains on vdd). While the sinks are off the fold nodes rise and the
  followers charge sref. Once the sinks conduct, the fold nodes sit at 0.08 V,
  under sref at 0.31 V, and the followers are off with no current.

After: `signoff sim signoff/bierot.toml tone30 --corner
slow_cold,cold_fast_passives --samples 0 -j 2` (schematic blocks, core
extracted) shows the output starting at about 200 ns at both corners, as at tt.
It reads rejection_db 45.75 and 43.65 dB and rejection_gap_db 0.51 and
0.30 dB there.
