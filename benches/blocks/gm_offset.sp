gm_offset: the transconductor's input-referred DC offset on the core's DC load, one mismatch sample
* The bias cell and the transconductor in closed loop (cmo tied to cmi, the boosters'
* outputs on their cascodes' gates), inputs at 0.2 V through 100 ohm a side, n1p/n1n
* loaded by the core's DC equivalent: 28.9 kOhm across, 1/(160 MHz x 216 fF), the
* rotating capacitors' resistance at the extracted core's typical capacitances (the
* model's DC response at tt). One DC sweep of vid over +-10 mV. The bias cell and the
* transconductor come first and in the filter's order, so that a seed draws the same
* mismatch for their devices as it does in benches/offset.sp.
* Prints:
*  vod0_mv     v(n1p) - v(n1n) at vid = 0
*  gain        d(vod)/d(vid) about vid = 0
*  offset_mv   input-referred offset, vod0/gain (a signoff row with samples draws the
*              mismatch)
*  cm_err_mv   n1 common mode less vcm_ref at vid = 0

.include circuits/bias.spice
.include circuits/gm.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xb vdd 0 iref 0 ib fol vcmr bierot_bias
Xg vdd 0 inp inn ib vcmr n1p n1n cm cm gkp gkn gkp gkn bierot_gm
* the follower's diode load on ib_fol, after the two cells: devices before them would
* shift every sample's draws away from the whole filter's
XMLF fol fol vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vid id 0 0
Vicm icm 0 0.2
Eip ip icm id 0 0.5
Ein in icm id 0 -0.5
Rip ip inp 100
Rin in inn 100
Rl n1p n1n 28.9k

.control
set num_threads=1
dc Vid -0.01 0.01 0.01
let vod = v(n1p) - v(n1n)
let vod0_mv = 1e3*vod[1]
let gain = (vod[2] - vod[0])/0.02
let offset_mv = vod0_mv/gain
let cm_err_mv = 1e3*((v(n1p)[1] + v(n1n)[1])/2 - v(vcmr)[1])
print vod0_mv gain offset_mv cm_err_mv
.endc
.end
