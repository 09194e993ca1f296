* offset: input-referred offset, untrimmed
.include ../circuits/bierot.spice

* zero input until 450 ns, then +20 mV to read the gain
* The zero-input window (350-450 ns) closes where the filter's own start-up lies
* within about 1 % of its settled value, and the gain window (700-850 ns) where
* the step's response does within 0.5 %: both err on the offset in proportion,
* by about 1 % of it (notes/deck-windows.md).
VINP ip 0 PWL(0 0.2 450n 0.2 450.1n 0.21)
VINN in 0 PWL(0 0.2 450n 0.2 450.1n 0.19)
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

* run; the mismatch sample is the sign-off's
save v(inp) v(inn) v(outp) v(outn)
tran 0.25n 850n

* output at zero input over the gain
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
meas tran vod_zero avg vod from=350n to=450n
meas tran vod_step avg vod from=700n to=850n
meas tran vid_zero avg vid from=350n to=450n
meas tran vid_step avg vid from=700n to=850n
let gain = (vod_step - vod_zero)/(vid_step - vid_zero)
let offset_mv = 1e3*(vod_zero/gain - vid_zero)
echo "gain_step = $&gain"
echo "offset_mv = $&offset_mv"
.endc
.end
