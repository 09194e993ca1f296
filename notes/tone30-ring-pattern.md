# tone30 on the drawn core: the ring's own pattern next to 30 MHz

Symptom: with every row on the extracted core, tone30 gave no figure at tt and
fast_hot: "the output tone is not steady over --tone: its halves differ by
20.1% (limit 5%)" (`signoff sim signoff/bierot.toml step tone30 function
gm_dr1 follower_dc bias_dc cmfb --corner tt,slow_cold,fast_hot,cold_fast_passives
--samples 0`, core C1/C2/C3 24/5/5 units). The step at the same corners
settled and read 4.99 and 5.01 MHz.

Cause: a least-squares fit of the tt output over 1.30-1.55 us (input: the
30 MHz tone alone, no DC) found 0.552 mV at 30 MHz beside 0.075 mV at
26.67 MHz (fr/6) and 0.017 mV at 13.33 MHz (fr/12). The schematic core at
tt (`--schematic`, same deck) carries 0.010 mV at 26.67 MHz. The drawn
core's nodes and rotating capacitors are not all alike (the n side carries
about 8 fF more wiring on n1, the six rotating capacitors 215.5-216.3 fF), so
the output repeats only after two laps of the six positions (75 ns). In a
100 ns half window, 26.67 MHz lies a third of a bin from 30 MHz and moved
each half's figure by about 15 %.

Fix: the tone window is 1.35-1.95 us, each half 300 ns: 9 periods of
30 MHz and 4 two-lap periods, so the ring's tones fall on zeros of the DFT.
benches/tone30_post.py now refuses a tone window, or half window, that is
not a whole number of laps (wave.LAP_PERIOD), and tests/test_post.py holds
a case with a 26.67 MHz tone a quarter of the output's, which moves a 200 ns
reading by more than 0.2 dB and the lap-whole reading by under 0.01 dB. The
deck runs to 1.95 us in place of 1.55 us.
