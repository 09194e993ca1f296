* tone30: rejection of a 30 MHz tone relative to the passband.
* Passband reference from a held input (design review DR8: small, so the nodes
* stay near their centre): +10 mV differential until 600 ns, -10 mV until
* 1050 ns; then a 30 MHz tone of 100 mVppd differential. benches/tone30_post.py
* averages the held levels over 450-600 ns and 900-1050 ns (the step's ringing
* lasts ~250 ns) and takes the tone over the coherent window 1.35-1.55 us, 300 ns
* after the tone starts (6 periods of 30 MHz, 32 clock periods, 8 sampler
* periods), from tone30.dat.
.include ../circuits/bierot.spice
VINPH ip ipt PWL(0 5m 600n 5m 600.1n -5m 1050n -5m 1050.1n 0)
VINPT ipt 0 SIN(0.2 25m 30meg 1050n)
VINNH in int PWL(0 -5m 600n -5m 600.1n 5m 1050n 5m 1050.1n 0)
VINNT int 0 SIN(0.2 -25m 30meg 1050n)
.include common.spice
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 0.25n 1.55u
set wr_singlescale
set wr_vecnames
wrdata tone30.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
