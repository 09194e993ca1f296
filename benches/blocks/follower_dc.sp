* follower_dc: follower shift, headroom and knee margin

* setup
* The follower under test holds n3p at the top of the node range (0.38 V) and
* drives the sampler's 1 pF a side; ib is a 10 uA sink (bierot_bias gives it in
* the filter). The current source's knee is read from a second instance of the
* same block on its own supply, whose follower is held off (n3p at vdd) while
* outp is swept, so the swept current is the source's alone.
.include ../../circuits/follower.spice

* follower under test
VDD vdd 0 {vdd}
VTOP n3p 0 dc 0.38 ac 1
VBOT n3n 0 0.14
IB ib 0 10u
XF vdd 0 n3p n3n ib outp outn bierot_follower
CLP outp 0 1p
CLN outn 0 1p

* replica: the same block, follower off, its outp forced
VDDR vddr 0 {vdd}
IBR ibr 0 10u
XR vddr 0 vddr n3n ibr outr outrn bierot_follower
VOR outr 0 0.5
CLRN outrn 0 1p

* reference curve of known knee for the knee search below: a source of
* I = 40 uA (1 - exp(-Vsd/30 mV)) (1 + 0.3 Vsd), whose knee at 98 % of its
* saturated line is 30 mV ln(50) = 117.4 mV
BKN 0 kn I = 40u*(1 - exp(-(v(vddr) - v(outr))/0.03))*(1 + 0.3*(v(vddr) - v(outr)))
VKN kn 0 0

.control
set num_threads=1

* solve the operating point at the top of the node range
op
let supply = v(vdd)
let shift_top = v(outp) - v(n3p)
let cs_headroom = v(vdd) - v(outp)
let shift_bottom = v(outn) - v(n3n)
let idd_ua = -i(vdd)*1e6
echo "shift_top_v = $&shift_top"
echo "cs_headroom_v = $&cs_headroom"
echo "shift_bottom_v = $&shift_bottom"
echo "idd_ua = $&idd_ua"
set supply_v = $&supply
set headroom_v = $&cs_headroom

* sweep the replica's source-drain voltage from 0.6 V to 0
let out_low = $supply_v - 0.6
dc vor $&out_low $supply_v 1m
let vsd = v(vddr) - v(outr)
let i_source = i(vor)
let i_known = i(vkn)

* find each knee: the source-drain voltage at which the current reaches 98 % of
* the straight line through its values at 0.35 V and 0.55 V. A search that finds
* no crossing leaves the knee at -1, so a stale value cannot pass.
foreach curve i_source i_known
  let at_near = 0
  let at_far = 0
  let out_at_knee = $supply_v + 1
  meas dc at_near find $curve when vsd=0.35
  meas dc at_far find $curve when vsd=0.55
  let line = at_near + (at_far - at_near)*(vsd - 0.35)/0.2
  let ratio = $curve/line
  meas dc out_at_knee when ratio=0.98 fall=1
  let knee_$curve = $supply_v - out_at_knee
  let level_$curve = at_near
end

* check the search on the reference curve, and that the replica carries its
* 40 uA and has its knee inside the sweep; otherwise no margin is printed and
* the row fails
let knee_error = abs(knee_i_known - 0.1174)
let level_error = abs(level_i_source - 40e-6)
echo "knee_reference_v = $&knee_i_known"
if knee_error < 2e-3 & level_error < 10e-6 & knee_i_source > 0 & knee_i_source < 0.35
  let cs_knee = knee_i_source
  let cs_margin = $headroom_v - cs_knee
  echo "cs_knee_v = $&cs_knee"
  echo "cs_margin_v = $&cs_margin"
else
  echo "knee search failed: no margin printed"
end

* take the small-signal gain about the top of the range
dc vtop 0.36 0.40 0.01
let gain = deriv(v(outp))
meas dc gain_at_038 find gain at=0.38

* measure the load that the follower puts on n3p at 5 MHz, counted with C3
ac lin 1 5meg 5meg
let n3_load_ff = -imag(i(vtop))/(2*pi*5e6)*1e15
echo "n3_load_ff = $&n3_load_ff"
.endc
.end
