gm_slice_offset: input-referred DC offset of one bandwidth slice, one mismatch sample
* A scaled copy of circuits/gm.spice (gm_slice below, written out from the netlist as it
* stands; its comments are there): the sliced group, the pair, tails and degeneration,
* at a quarter of their area (pair 50u/0.5u, tails 36u/4u, RS 4 x 10.4 kOhm), and every
* other current at a quarter on unchanged devices: the sinks, sources, trim pair,
* boosters, cascode biases and CMFB amplifier mirror a second diode, ibq, fed 2.5 uA,
* where the tails mirror ib, fed 10 uA by the bias cell. n1p/n1n are loaded by the
* core's DC equivalent scaled for one slice, 4 x 28.9 kOhm across. One DC sweep of
* vid over +-20 mV. An estimate for the bandwidth modes, on which no row stands yet.
* Prints:
*  gm_us       the slice's Gm (each side's current per vid, from the load's voltage)
*  offset_mv   input-referred offset, vod0/gain
*  cm_err_mv   n1 common mode less vcm_ref at vid = 0

.include circuits/bias.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xb vdd 0 iref 0 ib fol vcmr bierot_bias
Xg vdd 0 inp inn ib ibq vcmr n1p n1n cm cm gkp gkn gkp gkn gm_slice
XMLF fol fol vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Iq ibq 0 2.5u
Vid id 0 0
Vicm icm 0 0.2
Eip ip icm id 0 0.5
Ein in icm id 0 -0.5
Rip ip inp 100
Rin in inn 100
Rl n1p n1n 115.6k

.subckt gm_slice vdd vss inp inn ib ibq vcm_ref n1p n1n cmo cmi bop bon gkp gkn

XRIP inp inpf vss rppd w=1u l=19.2u
XRIN inn innf vss rppd w=1u l=19.2u
XCIA inpf innf cap_cmim w=13u l=13u
XCIB innf inpf cap_cmim w=13u l=13u

XMPB ib ib vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
XMPQ ibq ibq vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u

XMTP sp ib vdd vdd sg13_lv_pmos w=36u l=4u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XMTN sn ib vdd vdd sg13_lv_pmos w=36u l=4u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XMIP xn inpf sp vdd sg13_lv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XMIN xp innf sn vdd sg13_lv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XRS sp sn vss rppd w=1u l=160u

XMRK ncas ibq vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMKB ncas ncas vss vss sg13_lv_nmos w=2.6u l=2u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
XMUR xur sref vss vss sg13_lv_nmos w=22u l=4u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u
XMURK pcas ncas xur vss sg13_lv_nmos w=28u l=1u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMUB pcas pcas vdd vdd sg13_lv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMRF sref ibq vdd vdd sg13_lv_pmos w=28.8u l=2u ng=6 as=6.912p ad=5.472p ps=41.28u pd=31.08u
XMSD xsd sref vss vss sg13_lv_nmos w=66u l=4u ng=6 as=15.84p ad=12.54p ps=90.88u pd=68.28u
XMSDK sref ncas xsd vss sg13_lv_nmos w=85.5u l=1u ng=9 as=17.67p ad=17.67p ps=98.72u pd=98.72u
XMSP xp sref vss vss sg13_lv_nmos w=209u l=4u ng=19 as=41.36p ad=41.36p ps=227.52u pd=227.52u
XMSN xn sref vss vss sg13_lv_nmos w=209u l=4u ng=19 as=41.36p ad=41.36p ps=227.52u pd=227.52u

XMRP xp cmi vss vss sg13_lv_nmos w=16.55u l=2.5u ng=12 as=3.558p ad=3.145p ps=24.468u pd=21.11u
XMRN xn cmi vss vss sg13_lv_nmos w=16.55u l=2.5u ng=12 as=3.558p ad=3.145p ps=24.468u pd=21.11u

XMKP n1p gkp xp vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
XMKN n1n gkn xn vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

XMBTP btp ibq vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
XMBAP bop xp btp vdd sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMBRP bdp xsd btp vdd sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMBDP bdp bdp vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBLP bop bdp vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCCP bop bzp cap_cmim w=12.9u l=12.9u
XRZP bzp vss vss rppd w=0.5u l=42u
XMBTN btn ibq vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
XMBAN bon xn btn vdd sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMBRN bdn xsd btn vdd sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMBDN bdn bdn vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBLN bon bdn vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCCN bon bzn cap_cmim w=12.9u l=12.9u
XRZN bzn vss vss rppd w=0.5u l=42u

XMUP up ibq vdd vdd sg13_lv_pmos w=67.2u l=4u ng=7 as=14.208p ad=14.208p ps=79.76u pd=79.76u
XMUN un ibq vdd vdd sg13_lv_pmos w=67.2u l=4u ng=7 as=14.208p ad=14.208p ps=79.76u pd=79.76u
XMUKP n1p pcas up vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMUKN n1n pcas un vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

XRSP n1p cm vss rhigh w=0.5u l=183.5u
XRSN n1n cm vss rhigh w=0.5u l=183.5u
XCSP n1p cm cap_cmim w=8.8u l=8.8u
XCSN n1n cm cap_cmim w=8.8u l=8.8u
XMCT ct ibq vdd vdd sg13_lv_pmos w=38.4u l=2u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u
XMC1 ca cm ct vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMC2 cmo vcm_ref ct vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMCL1 xca ca vss vss sg13_lv_nmos w=27.5u l=2.5u ng=20 as=5.638p ad=5.225p ps=38.45u pd=35.1u
XMCL1K ca ncas xca vss sg13_lv_nmos w=57u l=1u ng=6 as=13.68p ad=10.83p ps=78.88u pd=59.28u
XMCX xcx ca vss vss sg13_lv_nmos w=11u l=2.5u ng=8 as=2.503p ad=2.09p ps=17.39u pd=14.04u
XMCXK cmo ncas xcx vss sg13_lv_nmos w=22.8u l=1u ng=4 as=6.042p ad=4.332p ps=36.32u pd=24.32u
XMCL2 xcl cmo vss vss sg13_lv_nmos w=16.5u l=2.5u ng=12 as=3.548p ad=3.135p ps=24.41u pd=21.06u
XMCL2K cmo ncas xcl vss sg13_lv_nmos w=34.2u l=1u ng=6 as=8.208p ad=6.498p ps=48.48u pd=36.48u

XCW1 inp vss cparasitic c=2f
XCW2 inn vss cparasitic c=2f
XCW3 inpf vss cparasitic c=3f
XCW4 innf vss cparasitic c=3f
XCW5 ib vss cparasitic c=3f
XCW6 sp vss cparasitic c=3f
XCW7 sn vss cparasitic c=3f
XCW8 n1p vss cparasitic c=5f
XCW9 n1n vss cparasitic c=5f
XCW11 cm vss cparasitic c=2f
XCW12 ct vss cparasitic c=2f
XCW13 ca vss cparasitic c=2f
XCW14 cmo vss cparasitic c=2f
XCW15 cmi vss cparasitic c=2f
XCW16 vcm_ref vss cparasitic c=2f
XCW17 sref vss cparasitic c=5f
XCW18 xp vss cparasitic c=3f
XCW19 xn vss cparasitic c=3f
XCW20 ncas vss cparasitic c=3f
XCW21 xsd vss cparasitic c=2f
XCW22 up vss cparasitic c=2f
XCW23 un vss cparasitic c=2f
XCW24 pcas vss cparasitic c=2f
XCW25 xcl vss cparasitic c=2f
XCW26 gkp vss cparasitic c=1f
XCW27 gkn vss cparasitic c=1f
XCW32 xca vss cparasitic c=2f
XCW33 xur vss cparasitic c=2f
XCW34 xcx vss cparasitic c=2f
XCW35 bop vss cparasitic c=1f
XCW36 bon vss cparasitic c=1f
XCW37 bzp vss cparasitic c=2f
XCW38 bzn vss cparasitic c=2f
XCW28 btp vss cparasitic c=2f
XCW29 btn vss cparasitic c=2f
XCW30 bdp vss cparasitic c=2f
XCW31 bdn vss cparasitic c=2f

.ends gm_slice

.control
set num_threads=1
dc Vid -0.02 0.02 0.02
let vod = v(n1p) - v(n1n)
let vod0_mv = 1e3*vod[1]
let gain = (vod[2] - vod[0])/0.04
let gm_us = 1e6*gain/115.6e3
let offset_mv = vod0_mv/gain
let cm_err_mv = 1e3*((v(n1p)[1] + v(n1n)[1])/2 - v(vcmr)[1])
print vod0_mv gain gm_us offset_mv cm_err_mv
.endc
.end
