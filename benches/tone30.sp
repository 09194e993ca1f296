* tone30: rejection of a 30 MHz tone
.include ../circuits/bierot.spice

* passband reference, then the tone
* The reference is a held +-10 mV (small, so the nodes stay near their centre),
* read over 450-600 ns and 900-1050 ns. The 100 mVppd tone starts at 1050 ns and
* is read over 1.35-1.95 us, once its start transient has died away. Each half of
* that window is 9 periods of 30 MHz and 4 of the ring's 75 ns two-lap pattern,
* whose 26.7 MHz tone a drawn core carries (notes/tone30-ring-pattern.md).
VINPH ip ipt PWL(0 5m 600n 5m 600.1n -5m 1050n -5m 1050.1n 0)
VINPT ipt 0 SIN(0.2 25m 30meg 1050n)
VINNH in int PWL(0 -5m 600n -5m 600.1n 5m 1050n 5m 1050.1n 0)
VINNT int 0 SIN(0.2 -25m 30meg 1050n)
.include common.spice

.control
set num_threads=1

* loosen reltol, keep the charge floor
* The default chgtol (10 fC) is more than a flip-flop's inner node moves, so at reltol
* 1e-3 the step across a latch flip grew to 100 ps and a Newton step that diverged there
* stalled the run. With chgtol at 1 fC those flips are resolved as at reltol 1e-4
* (notes/sim-timestep-rst-n.md).
option reltol=1e-3 chgtol=1e-15

* run, then hand tone30.dat to benches/tone30_post.py
save v(inp) v(inn) v(outp) v(outn)
tran 0.25n 1.95u
set wr_singlescale
set wr_vecnames
wrdata tone30.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
