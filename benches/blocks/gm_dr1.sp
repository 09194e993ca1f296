gm_dr1: transconductor current against input and node voltage (design review DR1)
* Two copies of bias cell + gm from the same 10 uA reference pattern:
*  copy 1, closed loop: cmo tied to cmi, n1p/n1n loaded as in the filter (2.5 pF each
*    to vss, 31.25 kOhm across), input through 100 ohm per side;
*  copy 2, held: n1p/n1n held by sources at vcm -+ vd/2, cmi held at the closed
*    loop's value, input swept.
* Prints:
*  vcm_n1_v        closed-loop n1 common mode (set by vcm_ref through the CMFB)
*  vcm_ref_v       the bias cell's vcm_ref in the same loop, and cm_err_mv, the n1
*                  common mode less vcm_ref
*  cmi_v           the closed loop's cmo, at which copy 2 holds cmi
*  gm_us           Gm at vid=0, vd=0: each side's drain current change per vid
*  gm_var_pct      largest change of that incremental Gm over vd = -0.24..0.24 V
*  gm_lin_pct      largest change of the incremental Gm over vid = +-0.1 V, vd = 0
*  pair_vsd_min_v  the PMOS pair's smallest source-drain voltage over the grid (source
*                  to fold node)
*  fold_share_pct  share of the pair's signal current that the fold node's sinks take
*                  instead of the cascode (vid = +-5 mV, vd = 0), from the two devices'
*                  own drain currents; gm_us has it counted
*  gout_us         each side's output conductance at n1 (vid=0, vd=-0.12..0.12 V): it
*                  loads the filter's n1 node beside Req
*  cout_ff         each side's output capacitance at n1, 1 MHz, same point
*  sink_vds_min_ut n1's lowest excursion (n1 CM - 0.12 V) in units of kT/q, the room for
*                  a cascode over a sink
*  casc_vds_min_ut the NMOS cascodes' drain-source voltage there, in kT/q
*  fold_vds_ut     the fold nodes' voltage, the sinks' own drain voltage, in kT/q
*  src_vsd_v       the PMOS sources' own source-drain voltage, and src_casc_vsd_min_v
*                  their cascodes' source-drain voltage at the top (n1 CM + 0.12 V)
*  input_pole_mhz  -3 dB frequency from the inputs to the pair's gates (inpf - innf)
*  gain_db, hd3_dbc  closed-loop 1 MHz, 200 mVppd tone, DFT over the second microsecond
*  hd3_est_dbc     HD3 from the held copy driven along the closed loop's own trajectory
*                  (vid = 0.1 sin, vd = gain * vid, gain signed as measured), by a DFT
*                  of its output current
*  idd_gm_ua       the gm block's supply current (ib included)

.include circuits/bias.spice
.include circuits/gm.spice

.param fin=1e6 amp=0.1

Vdd vdd 0 {vdd}
* the simulation temperature as a voltage, for kT/q
Btk tk 0 v = temper

* ---- copy 1: closed loop ------------------------------------------------------
Iref1 vdd iref1 10u
Xb1 vdd 0 iref1 0 ib1 fol1 vcmr1 bierot_bias
XMLF1 fol1 fol1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vmg vdd vddg 0
Xg1 vddg 0 inp1 inn1 ib1 vcmr1 n1p1 n1n1 cm1 cm1 gkp1 gkn1 gkp1 gkn1 bierot_gm
Vsp sp1 0 dc 0.2 ac 0.5 sin(0.2 {amp/2} {fin})
Vsn sn1 0 dc 0.2 ac -0.5 sin(0.2 {-amp/2} {fin})
Rsp sp1 inp1 100
Rsn sn1 inn1 100
Cl1p n1p1 0 2.5p
Cl1n n1n1 0 2.5p
Rl1 n1p1 n1n1 31.25k

* ---- copy 2: n1 held, cmi held --------------------------------------------------
Iref2 vdd iref2 10u
Xb2 vdd 0 iref2 0 ib2 fol2 vcmr2 bierot_bias
XMLF2 fol2 fol2 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xg2 vdd 0 inp2 inn2 ib2 vcmr2 n1p2 n1n2 cmo2 cmi2 gkp2 gkn2 gkp2 gkn2 bierot_gm
* sweep handles: vid, vd, the held CM, the held cmi, and a phase for the trajectory
Vvid vid 0 0
Vvd vd 0 dc 0 ac 1
Vcmh cmh 0 0.3
Vcmi cmi2 0 0.35
Vth th 0 0
Vgain gn 0 2
Vtraj traj 0 0
* traj=0: grid (vid, vd from their sources); traj=1: vid = amp sin(th), vd = gain vid
Bvi vi 0 v = (1-v(traj))*v(vid) + v(traj)*{amp}*sin(v(th))
Bvo vo 0 v = (1-v(traj))*v(vd) + v(traj)*v(gn)*{amp}*sin(v(th))
Bip sp2 0 v = 0.2 + v(vi)/2
Bin sn2 0 v = 0.2 - v(vi)/2
Rsp2 sp2 inp2 100
Rsn2 sn2 inn2 100
Bnp hp 0 v = v(cmh) + v(vo)/2
Bnn hn 0 v = v(cmh) - v(vo)/2
* ammeters: current from the gm block into the held nodes
Vap n1p2 hp 0
Van n1n2 hn 0

.option noinit
.save all
.control
set num_threads=1
let kq = 8.617333e-5
let fin = 1e6
let amp = 0.1
* ---- closed loop: operating point ----
op
let vcm_n1_v = (v(n1p1)+v(n1n1))/2
let vcm_ref_v = v(vcmr1)
let cm_err_mv = 1e3*(vcm_n1_v - vcm_ref_v)
let cmi_v = v(cm1)
let idd_gm_ua = i(Vmg)*1e6
let ut = const.kq*(v(tk)+273.15)
let sink_vds_min_ut = (vcm_n1_v - 0.12)/ut
let casc_vds_min_ut = (vcm_n1_v - 0.12 - (v(xg1.xp)+v(xg1.xn))/2)/ut
let fold_vds_ut = (v(xg1.xp)+v(xg1.xn))/2/ut
let src_vsd_v = v(vddg) - (v(xg1.up)+v(xg1.un))/2
let src_casc_vsd_min_v = (v(xg1.up)+v(xg1.un))/2 - vcm_n1_v - 0.12
set vcmx = "$&vcm_n1_v"
set cmix = "$&cmi_v"
print vcm_n1_v vcm_ref_v cm_err_mv cmi_v idd_gm_ua sink_vds_min_ut casc_vds_min_ut
print fold_vds_ut src_vsd_v src_casc_vsd_min_v

* ---- closed loop: input pole ----
ac dec 50 100k 1g
let hin = mag(v(xg1.inpf)-v(xg1.innf))
let hin_rel = hin/hin[0]
meas ac fpole when hin_rel=0.70711 fall=1
let input_pole_mhz = fpole/1e6
print input_pole_mhz

* ---- closed loop: 1 MHz tone, DFT over the second microsecond ----
tran 2n 2u
linearize v(n1p1) v(n1n1)
let win = (time gt 0.999u) * (time lt 1.999u)
let nwin = mean(win)
let vdf = v(n1p1)-v(n1n1)
let w1 = 2*pi*const.fin*time
let a1 = 2*mean(vdf*sin(w1)*win)/nwin
let b1 = 2*mean(vdf*cos(w1)*win)/nwin
let a3 = 2*mean(vdf*sin(3*w1)*win)/nwin
let b3 = 2*mean(vdf*cos(3*w1)*win)/nwin
let h1 = sqrt(a1^2+b1^2)
let h3 = sqrt(a3^2+b3^2)
let gain_db = 20*log10(h1/const.amp)
let hd3_dbc = 20*log10(h3/h1)
* signed: the in-phase part's sign is the block's (n1p rises with inp)
let gainx = a1/abs(a1)*h1/const.amp
set gainv = "$&gainx"
print gain_db hd3_dbc

* ---- held copy: grid of vid and vd ----
alter Vcmh dc = $vcmx
alter Vcmi dc = $cmix
alter Vtraj dc = 0
alter Vgain dc = $gainv
set gl = ( )
set vl = ( )
foreach vdv -0.24 -0.12 0 0.12 0.24
  alter Vvd dc = $vdv
  dc Vvid -0.1 0.1 0.005
  let idf = (i(Vap)-i(Van))/2
  let vsdp = vecmin(v(xg2.sp)-v(xg2.xn))
  let vsdn = vecmin(v(xg2.sn)-v(xg2.xp))
  let vsdm = min(vsdp, vsdn)
  let dcg = abs((idf[21]-idf[19])/0.01)
  set gl = ( $gl "$&dcg" )
  set vl = ( $vl "$&vsdm" )
  if $vdv eq 0
    let gl0 = abs(deriv(idf))
    let gl0min = vecmin(gl0)
    let gl0max = vecmax(gl0)
    let lin = 100*max(abs(gl0max/dcg-1), abs(gl0min/dcg-1))
    set linx = "$&lin"
  end
end
compose gmv values $gl
compose vsdv values $vl
let gm_us = gmv[2]*1e6
let gm_var_pct = 100*max(abs(vecmax(gmv)/gmv[2]-1), abs(vecmin(gmv)/gmv[2]-1))
let gm_lin_pct = $linx
let pair_vsd_min_v = vecmin(vsdv)
print gmv vsdv
print gm_us gm_var_pct gm_lin_pct pair_vsd_min_v

* ---- held copy: the fold nodes' share of the signal current ----
* each pair device drains into the fold node under the other n1 node
alter Vvd dc = 0
save all @n.xg2.xmip.nsg13_lv_pmos[ids] @n.xg2.xmin.nsg13_lv_pmos[ids] @n.xg2.xmkp.nsg13_lv_nmos[ids] @n.xg2.xmkn.nsg13_lv_nmos[ids]
dc Vvid -0.005 0.005 0.005
let dpair_p = @n.xg2.xmin.nsg13_lv_pmos[ids][2] - @n.xg2.xmin.nsg13_lv_pmos[ids][0]
let dpair_n = @n.xg2.xmip.nsg13_lv_pmos[ids][2] - @n.xg2.xmip.nsg13_lv_pmos[ids][0]
let dcasc_p = @n.xg2.xmkp.nsg13_lv_nmos[ids][2] - @n.xg2.xmkp.nsg13_lv_nmos[ids][0]
let dcasc_n = @n.xg2.xmkn.nsg13_lv_nmos[ids][2] - @n.xg2.xmkn.nsg13_lv_nmos[ids][0]
let fold_share_pct = 100*(1 + (dcasc_p/dpair_p + dcasc_n/dpair_n)/2)
print fold_share_pct

* ---- held copy: each side's output conductance (side voltage vd/2, current idf) ----
alter Vvid dc = 0
dc Vvd -0.12 0.125 0.24
let idf = (i(Vap)-i(Van))/2
let gout_us = -2*(idf[1]-idf[0])/0.24*1e6
print gout_us

* ---- held copy: each side's output capacitance at 1 MHz ----
ac lin 1 1meg 1meg
let idfa = (i(Vap)-i(Van))/2
let cout_ff = -2*imag(idfa)/(2*pi*1e6)*1e15
print cout_ff

* ---- held copy along the closed loop's trajectory ----
alter Vtraj dc = 1
alter Vvd dc = 0
alter Vvid dc = 0
* 64 points over one period: 0 .. 63 x 2pi/64 (the stop lies between the 64th and 65th)
dc Vth 0 6.2 0.0981748
let idf = (i(Vap)-i(Van))/2
let thv = v(th)
if length(thv) ne 64
  echo "error: trajectory sweep has $&length(thv) points, not 64"
  quit 1
end
let c1 = mean(idf*sin(thv))
let d1 = mean(idf*cos(thv))
let c3 = mean(idf*sin(3*thv))
let d3 = mean(idf*cos(3*thv))
let hd3_est_dbc = 20*log10(sqrt(c3^2+d3^2)/sqrt(c1^2+d1^2))
print hd3_est_dbc
.endc
.end
