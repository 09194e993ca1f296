* follower_dc: the follower's level shift and its current source's headroom
* at the top of the node range, and its small-signal gain, into the sampler's
* 1 pF. ib is a 10 uA sink here (bierot_bias gives it in the filter).
.include ../../circuits/follower.spice
VDD vdd 0 {vdd}
VTOP n3p 0 0.38
VBOT n3n 0 0.14
IB ib 0 10u
XF vdd 0 n3p n3n ib outp outn bierot_follower
CLP outp 0 1p
CLN outn 0 1p
.control
set num_threads=1
op
let shift_top = v(outp) - v(n3p)
let cs_headroom = v(vdd) - v(outp)
let shift_bottom = v(outn) - v(n3n)
let idd = -i(vdd)
echo "shift_top_v = $&shift_top"
echo "cs_headroom_v = $&cs_headroom"
echo "shift_bottom_v = $&shift_bottom"
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
dc vtop 0.36 0.40 0.01
let gain = deriv(v(outp))
meas dc gain_at_038 find gain at=0.38
.endc
.end
