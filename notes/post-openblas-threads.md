# post: post scripts used four cores each

Symptom: tests/test_post.py took 12 s of wall time but 45 s of CPU time; each
post script, run as a subprocess, kept several cores busy.

Cause: numpy's OpenBLAS starts one thread per core and spins them on the
single-bin DFT's vector dot product. signoff runs benches, and so their post
scripts, side by side on shared cores.

Fix: each post script (and the test) sets OPENBLAS_NUM_THREADS=1 before it
imports numpy, unless the caller set it. The tests then take 11 s of CPU time
in 11 s.
