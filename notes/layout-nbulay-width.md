# NBL.a markers under the switch rows' n-wells

Symptom: `signoff run signoff/core.toml --only drc,lvs` on the first drawn core
gave 24 markers of NBL.a ('Min. nBuLay width = 1.00'), one at each well tie
of the switch matrix, with no nBuLay drawn by layout/core.py.

Cause: the kit's deck generates nBuLay from every NWell wider than 3 um
(shrunk by 1.5 um, then grown by 0.5 um). The row's n-well strip was 3.15 um
tall, so it generated a 1.15 um band, and that band, merged with the ntap1
PCell's own nBuLay, left pieces under 1 um.

Fix: the ntap and vdd rail moved 0.3 um down, so the strip is 2.85 um tall
and generates no nBuLay. The same command then gave no DRC marker.
