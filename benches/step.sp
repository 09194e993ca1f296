* step: the filter's step response, for its -3 dB frequency and peaking.
* A 40 mV differential step (-20 mV to +20 mV, so the nodes stay near their
* centre: design review DR8) at 600 ns, after the supply ramp, the reset's
* release and 450 ns of settling; 600 ns of response. benches/step_post.py
* turns step.dat into f3db_mhz, peaking_db and dc_gain_db.
.include ../circuits/bierot.spice
VINP ip 0 PWL(0 0.19 600n 0.19 600.1n 0.21)
VINN in 0 PWL(0 0.21 600n 0.21 600.1n 0.19)
.include common.spice
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 0.25n 1.2u
set wr_singlescale
set wr_vecnames
wrdata step.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
