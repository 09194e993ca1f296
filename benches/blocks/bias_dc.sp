bias_dc: bierot_bias operating point, in operation and powered down
* The bias cell with a 10 uA reference from vdd into iref; ib_gm and ib_fol each
* loaded by a diode-connected PMOS (10 um / 1 um: about vdd-0.5 V at 10 uA), as in
* the gm block and the follower. Prints:
*   vcm_ref_v   the n-node common-mode reference
*   ib_gm_ua, ib_fol_ua  the two mirror outputs
*   idd_ua      everything the supply gives in operation: reference, both outputs
*               and the cell's own vdd pin (the budget is <= 40 uA)
*   icell_pd_ua with pd high: the cell's vdd pin plus both outputs (the reference
*               source's 10 uA is then dumped to vss inside the cell, printed apart
*               as iref_pd_ua)
*   vcm_ref_pd_v  vcm_ref with pd high
*   ref_cascode_vds_v  the reference cascode's drain-source voltage (nb - x0)
*   main_vds_v, main_out_vds_v  the reference's and the gm output's main devices'
*               drain voltages (x0, xg), which the mirror needs equal
*   ref_cascode_vdss_v, main_vdss_v  the kit model's saturation voltages of those two
*               reference devices

.include circuits/bias.spice

Vdd vdd 0 {vdd}
* ammeters: the cell's own vdd pin, the two diode loads
Vmc vdd vddc 0
Vmg vdd vdg 0
Vmf vdd vdf 0
Vmr vdd vdr 0
Iref vdr iref 10u
Vpd pd 0 0

Xb vddc 0 iref pd ib_gm ib_fol vcm_ref bierot_bias

* the loads: diode PMOS as in the gm block and the follower
XMLG ib_gm ib_gm vdg vdg sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLF ib_fol ib_fol vdf vdf sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
set num_threads=1
op
let vcm_ref_v = v(vcm_ref)
let ib_gm_ua = i(Vmg)*1e6
let ib_fol_ua = i(Vmf)*1e6
let idd_ua = (i(Vmc)+i(Vmg)+i(Vmf)+i(Vmr))*1e6
let icell_ua = i(Vmc)*1e6
let v_ib_gm_v = v(ib_gm)
let v_ib_fol_v = v(ib_fol)
print vcm_ref_v ib_gm_ua ib_fol_ua idd_ua icell_ua v_ib_gm_v v_ib_fol_v
print v(xb.v0) v(xb.v1) v(xb.g1) v(xb.g2) v(iref) v(xb.pg)
let ref_cascode_vds_v = v(xb.nb) - v(xb.x0)
let main_vds_v = v(xb.x0)
let main_out_vds_v = v(xb.xg)
print ref_cascode_vds_v main_vds_v main_out_vds_v
* read the model's own vdss; this needs the cell's schematic, where devices keep their names
let ref_cascode_vdss_v = @n.xb.xmc0.nsg13_lv_nmos[vdss]
let main_vdss_v = @n.xb.xmn0.nsg13_lv_nmos[vdss]
print ref_cascode_vdss_v main_vdss_v
alter Vpd dc = $&vdd
op
let icell_pd_ua = (i(Vmc)+i(Vmg)+i(Vmf))*1e6
let iref_pd_ua = i(Vmr)*1e6
let vcm_ref_pd_v = v(vcm_ref)
print icell_pd_ua iref_pd_ua vcm_ref_pd_v
.endc
.end
