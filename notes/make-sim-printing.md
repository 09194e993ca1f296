# make sim printed nothing until its last bench ended

Symptom: `make sim` from a fresh clone (commit af5e703, empty HOME) ran
function, step, tone30, cmfb and model as one `signoff sim ... -j 5`; the
cmfb, model and step runs were finished within minutes, but nothing was
printed until the function bench ended, 10.9 minutes in.

Cause: one `signoff sim` call with several benches prints every bench's
figures together, at its end.

Fix: the Makefile runs one `signoff sim` per bench as its own target
(sim-function, sim-step, ...) under `make -j 5 --output-sync=target`, so
each bench's figures print as it ends. From a fresh clone (4a22e8b, empty
HOME) cmfb and model printed first and the whole job took 9.5 minutes.
