* tone30: rejection of a 30 MHz tone
.include ../circuits/bierot.spice

* held reference and tone together
* A held +20 mV differential gives the passband reference at DC, and the 100 mVppd
* tone rides on it from the start; both are read over 600-1200 ns. A 300 ns window
* that starts before 525 ns still reads the tone up to 0.4 dB high
* (notes/deck-windows.md). The window and each half of it are whole periods of
* 30 MHz, of 25 ns and of the ring's 75 ns two-lap pattern, whose 26.7 MHz tone
* a drawn core carries (notes/tone30-ring-pattern.md).
VINPT ip 0 SIN(0.21 25m 30meg 0)
VINNT in 0 SIN(0.19 -25m 30meg 0)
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

* run, then hand tone30.dat to benches/tone30_post.py
save v(inp) v(inn) v(outp) v(outn)
tran 0.25n 1.2u
set wr_singlescale
set wr_vecnames
wrdata tone30.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
