* step: step response of the whole filter
.include ../circuits/bierot.spice

* input step at 600 ns, 40 mV differential
* Small, so that the nodes stay near their centre (a full-scale step reads a
* large-signal corner); 450 ns of settling before it, 600 ns of response after.
VINP ip 0 PWL(0 0.19 600n 0.19 600.1n 0.21)
VINN in 0 PWL(0 0.21 600n 0.21 600.1n 0.19)
.include common.spice

.control
set num_threads=1

* loosen reltol, keep the charge floor
* The default chgtol (10 fC) is more than a flip-flop's inner node moves, so at reltol
* 1e-3 the step across a latch flip grew to 100 ps and a Newton step that diverged there
* stalled the run. With chgtol at 1 fC those flips are resolved as at reltol 1e-4
* (notes/sim-timestep-rst-n.md).
option reltol=1e-3 chgtol=1e-15

* run, then hand step.dat to benches/step_post.py
save v(inp) v(inn) v(outp) v(outn)
tran 0.25n 1.2u
set wr_singlescale
set wr_vecnames
wrdata step.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
