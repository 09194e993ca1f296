gm_cmfb: phase margin of the transconductor's common-mode feedback loop
* The CMFB loop broken between cmo and cmi: a large inductor closes it at DC (so the
* operating point is the closed loop's), a large capacitor injects the AC test signal
* into cmi. Loop gain T = -v(cmo)/v(cmi) (positive at DC: cmi up pulls n1 down, so cm
* and cmo come down). n1p/n1n loaded as in the filter (2.5 pF each to vss, 31.25 kOhm
* across), inputs held at 0.2 V through 100 ohm. The loop's only path is the trim
* pair behind cmi (the fixed sinks' share is outside it), so T is the whole loop.
* Prints:
*  t_dc_db  loop gain at 10 Hz
*  fu_mhz   unity-gain frequency
*  pm_deg   phase margin: 180 + phase(T) at fu
*  gm_db    gain margin: -|T| where phase(T) = -180 (printed only if it crosses)

.include circuits/bias.spice
.include circuits/gm.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xb vdd 0 iref 0 ib fol vcmr bierot_bias
XMLF fol fol vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xg vdd 0 inp inn ib vcmr n1p n1n cmo cmi bierot_gm
Vsp sp 0 0.2
Vsn sn 0 0.2
Rsp sp inp 100
Rsn sn inn 100
Clp n1p 0 2.5p
Cln n1n 0 2.5p
Rl n1p n1n 31.25k
* loop break
Lbrk cmo cmi 1e3
Cinj cmi inj 1
Vinj inj 0 dc 0 ac 1

.control
set num_threads=1
op
print v(cmo) v(n1p) v(n1n) v(vcmr)
ac dec 40 10 1e9
let t = -v(cmo)/v(cmi)
let tdb = db(t)
let tph = 180/pi*cph(t)
let t_dc_db = tdb[0]
meas ac fu when tdb=0 fall=1
let fu_mhz = fu/1e6
meas ac phu find tph at=fu
let pm_deg = 180 + phu
print t_dc_db fu_mhz pm_deg
meas ac f180 when tph=-180 fall=1
if f180 > 0
  meas ac gm180 find tdb at=f180
  let gm_db = -gm180
  print gm_db
end
.endc
.end
