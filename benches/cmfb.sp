* cmfb: common-mode feedback loop margin, whole filter

.include ../circuits/bierot.spice
* The filter is wired here as circuits/bierot.spice wires it, except for the loop's
* break below.
VVDD vdd 0 {vdd}
* rst_n held low through .op and .ac (design review DR7): the sequencer sits in its
* reset state with exactly one phase closed, a unique operating point (checked below)
VRST rst_s 0 0
RRST rst_s rst_n 1k
VPD pd_s 0 0
RPD pd_s pd 1k
VCLK clk_s 0 0
RCLK clk_s clk 50
IREF vdd iref 10u
VINP ip 0 0.2
VINN in 0 0.2
RINP ip inp 100
RINN in inn 100
XBIAS vdd 0 iref pd ib_gm ib_fol vcm_ref bierot_bias
* cmo and cmi apart, for the break
XGM vdd 0 inp inn ib_gm vcm_ref n1p n1n cmo cmi bierot_gm
XSEQ vdd 0 clk rst_n pd s0 s1 s2 s3 s4 s5 en seq
XPH vdd 0 s0 s1 s2 s3 s4 s5 en p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 bierot_phases
XCORE vdd 0 p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n1p n1n n3p n3n bierot_core
XFOL vdd 0 n3p n3n ib_fol outp outn bierot_follower
* the sampler's capacitors, tracking (its switches held closed)
XSNP outp vdd sp 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSPP outp 0 sp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCSP sp 0 cap_cmim w=25.8u l=25.8u
XSNN outn vdd sn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSPN outn 0 sn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCSN sn 0 cap_cmim w=25.8u l=25.8u
* a start for the operating point's search, the reset state (s0 and p0 high, the
* rest low): at ss, -40 C the search fails from the default start; the
* assertion below still checks the state that it finds
.nodeset v(s0)={vdd} v(s1)=0 v(s2)=0 v(s3)=0 v(s4)=0 v(s5)=0 v(en)={vdd}
.nodeset v(p0)={vdd} v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0
.nodeset v(pb0)=0 v(pb1)={vdd} v(pb2)={vdd} v(pb3)={vdd} v(pb4)={vdd} v(pb5)={vdd}
* 1 TOhm from every node to ground: the operating point's search failed at
* slow_cold and cold_fast_passives on the drawn core without it
* (notes/cmfb-break-conditioning.md); it moves no figure that these analyses read
.option rshunt=1e12
* the loop's break: cmo drives, cmi is the load, through the two injections of
* benches/loopgain.ctl, so that cmo keeps the trim gates as its load at AC. LDC
* closes the loop at DC and
* CDC shorts it at AC; a pseudo-transient left by a failed search can leave a
* voltage across LDC, which the check below refuses.
* 1 kH and 1 mF, not larger: with 1 GH and 1 F the injected 1 V read 3 V off
* above 10 MHz at slow_cold, the matrix too ill-conditioned (notes/cmfb-break-conditioning.md).
LDC cmo cmm 1k
CDC cmo cmm 1m
VLGV cmi cmm dc 0 ac 0
ILGI 0 cmo dc 0 ac 0
.control
set num_threads=1
set lg_drive = cmo
set lg_load = cmi
set lg_fstart = 1k
set lg_fstop = 1g
* the operating point at reltol 1e-3: at the sign-off's 1e-4 (set for the
* flip-flops' transients) its search fails at every corner but one, and the
* small-signal analyses that follow need no tighter tolerance
option reltol=1e-3
op
let vh = v(vdd)/2
let closed = (v(p0) gt vh) + (v(p1) gt vh) + (v(p2) gt vh) + (v(p3) gt vh) + (v(p4) gt vh) + (v(p5) gt vh)
echo "phases_closed = $&closed"
* a DC solution closes the loop through LDC (cmo = cmi); a point left by a
* failed search's transient fallback need not, and is refused
let loop_dc_mv = 1e3*abs(v(cmo) - v(cmi))
echo "loop_dc_mv = $&loop_dc_mv"
let lg_go = 0
if closed ne 1
  echo "Error: the operating point has $&closed phases closed, not exactly one"
else if loop_dc_mv gt 1
  echo "Error: cmo and cmi differ by $&loop_dc_mv mV at the operating point: no DC solution"
else
  let lg_go = 1
end
.endc
.include loopgain.ctl
.end
