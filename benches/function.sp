* function: the whole filter passing a full-scale 1 MHz tone
.include ../circuits/bierot.spice

* 1 MHz, 200 mVppd differential, the largest input allowed
VINP ip 0 SIN(0.2 50m 1meg)
VINN in 0 SIN(0.2 -50m 1meg)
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

* run from the supply ramp, clock and sequencer running
save v(inp) v(inn) v(outp) v(outn) v(vdd) i(vvdd)
tran 0.25n 1.8u

* supply power over the coherent window, reference and clocking included
let supply_w = -v(vdd)*i(vvdd)
meas tran supply_mean avg supply_w from=0.8u to=1.8u
let power_mw = supply_mean*1e3
echo "power_mw = $&power_mw"

* hand the window 0.8-1.8 us to benches/function_post.py
set wr_singlescale
set wr_vecnames
wrdata function.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
