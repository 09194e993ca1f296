* step: step response of the whole filter
.include ../circuits/bierot.spice

* input step at 450 ns, 0 to 40 mV differential
* Small, so that the nodes stay near their centre (a full-scale step reads a
* large-signal corner). The input is held at zero through the start-up, whose
* differential part then lies within 0.1 % of the step by 350 ns, where a held
* input's own response would still be 1 % off (notes/deck-windows.md);
* 600 ns of response follow the step.
VINP ip 0 PWL(0 0.2 450n 0.2 450.1n 0.22)
VINN in 0 PWL(0 0.2 450n 0.2 450.1n 0.18)
.include common.spice

.control
set num_threads=1

* loosen reltol, keep the charge floor
* The default chgtol (10 fC) is more than a flip-flop's inner node moves, so at reltol
* 1e-3 the step across a latch flip grew to 100 ps and a Newton step that diverged there
* stalled the run. With chgtol at 1 fC those flips are resolved as at reltol 1e-4
* (notes/sim-timestep-rst-n.md).
option reltol=1e-3 chgtol=1e-15

* widen the truncation-error bound
* trtol 28 against ngspice's 7 takes about 45 % fewer time points. The figures of the
* rows move by under 0.1 % (HD3 by 0.03 dB), and the latch flips stay resolved
* (notes/sim-trtol.md).
option trtol=28

* run, then hand step.dat to benches/step_post.py
save v(inp) v(inn) v(outp) v(outn)
tran 0.25n 1.05u
set wr_singlescale
set wr_vecnames
wrdata step.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
