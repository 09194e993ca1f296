# Model test case at 4.2 MHz with 3.0 pF on n1

Symptom: a first typical case with Cn1 3.0 pF, Cn2 and Cn3 0.6 pF, Cr 0.2 pF,
7 uS a side and a 25 MHz input pole gave f-3dB 4.20 MHz, 0.05 dB of peaking
and 46.8 dB of 30 MHz rejection, far from the whole filter's 4.99 MHz
(`python3 -m model response --c1 3.0e-12 --c2 0.6e-12 --c3 0.6e-12
--cr 0.2e-12 --gout 7e-6 --pole 25e6`, model, ideal switches).

Cause: those were rounded guesses. The core bench on the extracted core gives
C1 2564 fF with the transconductor's 189 fF, C2 578 fF, C3 623 fF and Cr
215.5 fF at tt (notes/core-ratios-extracted.md).

Fix: tests/cases/model_typical.json uses the extracted values with a few fF of
mismatch. The same command with `--c1 2.564e-12 --c2 0.578e-12 --c3 0.623e-12
--cr 215.5e-15` gives 4.998 MHz, 0.214 dB and 43.87 dB, and
`python3 -m model figures tests/cases/model_typical.json` gives 5.000 MHz,
0.214 dB and 43.86 dB. The whole filter gave 4.99 MHz, 0.20 dB and 44.29 dB
at tt (extracted core, other blocks schematic). The case's passband gain is
3.82 dB, from Gm 69 uS and a follower gain of 0.85, against 5.1 dB from the
transistors at tt, so a real parameter file must carry a larger Gm or
follower gain than these round values.
