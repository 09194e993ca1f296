# 30 MHz rejection fell by 2 to 3 dB with the final booster sizes

Symptom: the sign-off run on the folded transconductor read tone30
rejection 42.72, 44.19, 40.96, 42.21 and 40.96 dB at tt, slow_cold,
fast_hot, cold_fast_passives and fast_hot_low_supply (extracted core), where
the same bench on an earlier state of the folded circuit, before the boosters
were enlarged, read 44.67, 45.45, 43.90, 43.52 and 43.88 dB (`signoff sim
signoff/bierot.toml step tone30 function --corner ... --samples 0`, the deck
check of notes/sim-speed.md; its function bench read -64.5 dBc at tt where
the final circuit reads -65.7). The row (at least 40 dB) holds, with under 1 dB to spare at
the hot corners; the review's 43 dB aim (R3.1) is missed there.

Not the sampler: with the ADC sampler's hold edge back at its earlier place
(1.05 ns after clk's rising edge instead of 0.5 ns), tone30 read 40.93 and
40.93 dB at fast_hot and fast_hot_low_supply.

Cause, not isolated: the change between the two circuits is the boosters'
larger input pairs and loads (chosen for noise, notes/gm-fold-booster-noise.md)
and a slightly higher fold node. The model, which takes the transconductor's
DC curves and its input pole, reads 43.8 dB or more on the final circuit, so
the loss lies in the transconductor's response above a few MHz, and the
boosters' own loop is the first suspect.

Not mended: a fix needs the transconductor's Gm against frequency (an AC
bench of the held copy) and a choice between this rejection and the noise
that the larger boosters bought.

Since then the model bench takes that Gm against frequency, and the model's
rejection falls to the transistors' within about 1 dB
(notes/model-gm-frequency.md). The boosters were resized later
(notes/gm-booster-loop.md), and tone30 then read 43.82 to 45.98 dB over the five
corners in the clean-clone CI run of 905a8f7.
