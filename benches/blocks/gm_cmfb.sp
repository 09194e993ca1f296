gm_cmfb: phase margin of the transconductor's common-mode feedback loop
* The loop is broken between the amplifier's output cmo and the trim pair's gates
* cmi by two injections (benches/loopgain.ctl), so that cmo keeps the trim gates as
* its load at AC. n1p/n1n loaded as in the filter (2.5 pF each to vss, 31.25 kOhm
* across), inputs held at 0.2 V through 100 ohm. The loop's only path is the trim
* pair behind cmi (the fixed sinks' share is outside it), so T is the whole loop.
* Prints t_dc_db (at 10 Hz), fu_mhz, pm_deg, and gm_db where the phase reaches
* -180 deg below 1 GHz.

.include circuits/bias.spice
.include circuits/gm.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xb vdd 0 iref 0 ib fol vcmr bierot_bias
XMLF fol fol vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xg vdd 0 inp inn ib vcmr n1p n1n cmo cmi gkp gkn gkp gkn bierot_gm
Vsp sp 0 0.2
Vsn sn 0 0.2
Rsp sp inp 100
Rsn sn inn 100
Clp n1p 0 2.5p
Cln n1n 0 2.5p
Rl n1p n1n 31.25k
* the loop's break: cmo drives, cmi is the load
Vlgv cmi cmo dc 0 ac 0
Ilgi 0 cmo dc 0 ac 0

.control
set num_threads=1
set lg_drive = cmo
set lg_load = cmi
set lg_fstart = 10
set lg_fstop = 1e9
op
print v(cmo) v(n1p) v(n1n) v(vcmr)
let lg_go = 1
.endc
.include benches/loopgain.ctl
.end
