* function: the whole filter passing a full-scale 1 MHz tone
.include ../circuits/bierot.spice

* 1 MHz, 200 mVppd differential, the largest input allowed
VINP ip 0 SIN(0.2 50m 1meg)
VINN in 0 SIN(0.2 -50m 1meg)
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

* run from the supply ramp, clock and sequencer running
save v(inp) v(inn) v(outp) v(outn) v(sp) v(sn) v(vdd) i(vvdd)
* the history nodes for the model's comparison
save v(xdut.n1p) v(xdut.n1n) v(xdut.n3p) v(xdut.n3n)
tran 0.25n 1.8u

* supply power over the coherent window, reference and clocking included
let supply_w = -v(vdd)*i(vvdd)
meas tran supply_mean avg supply_w from=0.8u to=1.8u
let power_mw = supply_mean*1e3
echo "power_mw = $&power_mw"

* hand the window 0.8-1.8 us and the sampler to benches/function_post.py
set wr_singlescale
set wr_vecnames
wrdata function.dat v(inp) v(inn) v(outp) v(outn) v(sp) v(sn) v(xdut.n1p) v(xdut.n1n) v(xdut.n3p) v(xdut.n3n)
.endc
.end
