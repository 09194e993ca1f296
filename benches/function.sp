* function: the whole filter from a supply ramp, clock and sequencer running,
* passing a 1 MHz tone of 200 mVppd differential (the largest input allowed).
* benches/function_post.py takes gain_db, hd2_dbc and hd3_dbc from the
* coherent window 0.8-1.8 us of function.dat (one period of 1 MHz). Power:
* the supply's mean power over the same window, clocking, sequencer and the
* 10 uA reference included.
.include ../circuits/bierot.spice
VINP ip 0 SIN(0.2 50m 1meg)
VINN in 0 SIN(0.2 -50m 1meg)
.include common.spice
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vdd) i(vvdd)
tran 0.25n 1.8u
let supply_w = -v(vdd)*i(vvdd)
meas tran supply_mean avg supply_w from=0.8u to=1.8u
let power_mw = supply_mean*1e3
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata function.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
