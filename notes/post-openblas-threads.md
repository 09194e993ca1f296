# post: post scripts used four cores each

Symptom: tests/test_post.py took 12 s of wall time but 45 s of CPU time; each
post script, run as a subprocess, kept several cores busy.

Cause: numpy's OpenBLAS starts one thread per core and spins them on the
single-bin DFT's vector dot product. signoff runs benches, and so their post
scripts, side by side on shared cores.

Fix: each post script (and the test) sets OPENBLAS_NUM_THREADS=1 before it
imports numpy, unless the caller set it. The tests then take 11 s of CPU time
in 11 s.

Again in the model's command: `python3 -m model response ...` took 9.7 s of
CPU for 1.4 s of wall time on an idle machine (153 s of CPU on a loaded one).
model/__main__.py set the variable, but `python3 -m model` imports the
package, and numpy with it, before __main__ runs. The setting now sits in
model/__init__.py above its numpy import: the same command takes 1.8 s of CPU
in 1.9 s. tests/test_model.py asks the loaded OpenBLAS for its thread count
after a bare `import model` with the variable unset; it read 8 on the old code.
