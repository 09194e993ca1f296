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

* loosen reltol when hot
* The kit's flip-flops stop with "timestep too small" at -40 C, and on some mismatch
* samples at 27 C, unless reltol is 1e-4; at 85 C reltol 1e-3 gives the same figures
* in half the time (notes/sim-speed.md).
if $temp gt 50
  option reltol=1e-3
end

* run, then hand step.dat to benches/step_post.py
save v(inp) v(inn) v(outp) v(outn)
tran 0.25n 1.2u
set wr_singlescale
set wr_vecnames
wrdata step.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
