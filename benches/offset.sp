* offset: input-referred offset, untrimmed. Zero differential input until
* 600 ns, then +20 mV. The output at zero input over the gain, with the gain
* from the +20 mV step; the mismatch sample is signoff's (samples = 30).
.include ../circuits/bierot.spice
VINP ip 0 PWL(0 0.2 600n 0.2 600.1n 0.21)
VINN in 0 PWL(0 0.2 600n 0.2 600.1n 0.19)
.include common.spice
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 0.25n 1u
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
meas tran vod_zero avg vod from=450n to=600n
meas tran vod_step avg vod from=850n to=1u
meas tran vid_zero avg vid from=450n to=600n
meas tran vid_step avg vid from=850n to=1u
let gain = (vod_step - vod_zero)/(vid_step - vid_zero)
let offset_mv = 1e3*(vod_zero/gain - vid_zero)
echo "gain_step = $&gain"
echo "offset_mv = $&offset_mv"
.endc
.end
