# CI's CPU time read under contention

Symptom: during the clean-clone CI run of commit da3b710, `ps` sampled every
10 s gave 5.4 CPU-minutes an offset sample, about 8.4 a step run and about 14
a function run, against about 4.4, 5.6 and 8.6 in the CI run of commit
0d2461b, although the offset and step decks now simulate 15 and 12 % less
time (notes/deck-windows.md). The bootstrapped testbench sampler
(benches/sampler.spice) was taken for the cause at first.

Cause: not the sampler. For its first 35 minutes that run shared the 8 cores
with eleven other ngspice runs. They had been reniced, but Linux groups the
processes of each session (sched_autogroup) and shares the CPU between the
groups first, so renice had no effect until the other group was niced
(`echo 19 > /proc/PID/autogroup`). A run that shares a core also takes more
CPU time per Newton iteration. The same offset sample (seed 1, tt), run
three at a time on an idle machine in plain ngspice on the deck that the CI
run wrote:

| testbench sampler | iterations | time points | CPU seconds |
|---|---|---|---|
| bootstrapped, 100 ps clock edges (the bench's) | 84,453 | 24,442 | 345 |
| bootstrapped, 1 ns clock edges | 83,261 | 23,960 | 325 |
| transmission gate (the earlier bench's) | 82,599 | 24,044 | 322 |

The bootstrapped sampler adds 2 % of iterations and about 7 % of CPU time
(20 more transistors to evaluate). The old 1 us offset deck took 94,975
iterations. CI time is judged on a run with the cores to itself.
