* noise: input-referred noise estimate

.include ../circuits/bierot.spice
* An estimate: the filter is clocked and ngspice has no periodic noise analysis. The
* switches are held (rst_n low, one phase closed), so the noise is taken at n1, the
* transconductor's output, and referred to the input pins, 10 kHz to 5 MHz: it holds
* the transconductor's and the bias's noise and leaves out the switches' kT/C noise
* and the follower's (divided by the filter's gain of 2). No KLU.
VVDD vdd 0 {vdd}
VRST rst_s 0 0
RRST rst_s rst_n 1k
VPD pd_s 0 0
RPD pd_s pd 1k
VCLK clk_s 0 0
RCLK clk_s clk 50
IREF vdd iref 10u
VCM cm 0 0.2
VID id 0 dc 0 ac 1
EP ip cm id 0 0.5
EN in cm id 0 -0.5
RINP ip inp 100
RINN in inn 100
XDUT vdd 0 inp inn clk rst_n pd iref outp outn bierot
COP outp 0 1p
CON outn 0 1p
* a start for the operating point's search, the reset state (s0 and p0 high, the
* rest low): at ss, -40 C the search fails from the default start
.nodeset v(xdut.s0)={vdd} v(xdut.s1)=0 v(xdut.s2)=0 v(xdut.s3)=0 v(xdut.s4)=0 v(xdut.s5)=0
.nodeset v(xdut.p0)={vdd} v(xdut.p1)=0 v(xdut.p2)=0 v(xdut.p3)=0 v(xdut.p4)=0 v(xdut.p5)=0
.nodeset v(xdut.pb0)=0 v(xdut.pb1)={vdd} v(xdut.pb2)={vdd} v(xdut.pb3)={vdd} v(xdut.pb4)={vdd} v(xdut.pb5)={vdd}
* 1 TOhm from every node to ground: the operating point's search failed at
* slow_cold and cold_fast_passives on the drawn core without it
* (notes/cmfb-break-conditioning.md); it moves no figure that these analyses read
.option rshunt=1e12
.control
set num_threads=1
* the operating point at reltol 1e-3: at the sign-off's 1e-4 (set for the
* flip-flops' transients) its search fails at every corner but one, and the
* small-signal analyses that follow need no tighter tolerance
option reltol=1e-3
* the operating point first: a DC solution holds the n1 common mode on vcm_ref
* through the CMFB; a point left by a failed search's transient fallback need
* not, and is refused
op
let n1_cm_err_mv = 1e3*abs((v(xdut.n1p) + v(xdut.n1n))/2 - v(xdut.vcm_ref))
echo "n1_cm_err_mv = $&n1_cm_err_mv"
if n1_cm_err_mv gt 50
  echo "Error: the n1 common mode is $&n1_cm_err_mv mV off vcm_ref at the operating point"
else
  noise v(xdut.n1p, xdut.n1n) vid dec 20 10k 5meg 1
  setplot noise2
  let vn_in_uvrms = inoise_total*1e6
  echo "vn_in_uvrms = $&vn_in_uvrms"
end
.endc
.end
