* bierot_gm: folded transconductor with common-mode feedback

.subckt bierot_gm vdd vss inp inn ib vcm_ref n1p n1n cmo cmi

* n1p rises with inp. cmo is the CMFB amplifier's output and cmi the trim pair's
* gates: the top ties them, a bench may break the loop there.

* ---- input RC pole ----------------------------------------------------------------
* 5 kOhm rppd per side; the differential cmim is split into two anti-parallel halves
* so that each side carries one bottom plate. With the pair's gates the pole sits at
* 23.8 MHz at tt, 20.4 at slow_cold and 28.3 at fast_hot (gm_dr1, input_pole_mhz).
* 13 um plates, up from 11.2 um, make up for the smaller gate of the w/l=400 pair.
XRIP inp inpf vss rppd w=1u l=19.2u
XRIN inn innf vss rppd w=1u l=19.2u
XCIA inpf innf cap_cmim w=13u l=13u
XCIB innf inpf cap_cmim w=13u l=13u

* ---- PMOS bias mirror ---------------------------------------------------------------
* PMOS mirror unit: w=4.8u l=2u, 2.5 uA. Sink unit: w=11u l=4u, 2.5 uA.
* diode, 4 units, fed 10 uA by the bias cell
XMPB ib ib vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u

* ---- pair, tails and degeneration ---------------------------------------------------
* This group alone is sliced for the bandwidth modes; nothing else runs into it.
* split tails, 15 units = 37.5 uA per side, a quarter more than before the fold
XMTP sp ib vdd vdd sg13_lv_pmos w=72u l=2u ng=15 as=14.4p ad=14.4p ps=82.8u pd=82.8u
XMTN sn ib vdd vdd sg13_lv_pmos w=72u l=2u ng=15 as=14.4p ad=14.4p ps=82.8u pd=82.8u
* w/l=400 at 0.5 um puts the pair near weak inversion, so most of 1/Gm is RS. Its
* own current reads -65.5 to -68.5 dBc along gm_dr1's trajectory at tt,
* cold_fast_passives and fast_hot_low_supply. The gate area stays that of the
* earlier 50u/2u pair. The drains sit on the fold nodes, at least 0.41 V below the
* sources.
XMIP xn inpf sp vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XMIN xp innf sn vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
* degeneration, 10.4 kOhm rppd
* Gm = 1/(n*RS + 2/gm_pair) a side. RS makes up most of 1/Gm, so Gm follows rppd.
XRS sp sn vss rppd w=1u l=40u

* ---- cascode bias -------------------------------------------------------------------
* One unit into a narrow diode sets ncas, and with it the fold nodes at 3.7-4.1 kT/q
* (through MSDK and the boosters), which leaves the n1 cascodes 3.1-4.7 kT/q at the
* lowest node excursion (gm_dr1, fold_vds_ut and casc_vds_min_ut). A lower fold
* node raises the sinks' output conductance, through which the boosters' noise
* reaches n1 (notes/gm-fold-booster-noise.md).
XMRK ncas ib vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMKB ncas ncas vss vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* One sink unit through a narrow PMOS diode: pcas holds the PMOS sources at
* 0.24-0.31 V of source-drain voltage, so their cascodes keep at least 0.28 V at the
* top of the range at 1.08 V and 85 C (gm_dr1, src_vsd_v and src_casc_vsd_min_v).
* At l=8u the sources took 0.5 V and left their cascodes 0.10 V there.
XMUR xur sref vss vss sg13_lv_nmos w=11u l=4u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMURK pcas ncas xur vss sg13_lv_nmos w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMUB pcas pcas vdd vdd sg13_lv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- fold sinks: fixed share ----------------------------------------------------------
* 30 of each side's 55 uA is a fixed mirror, outside the CMFB loop, so the fold
* nodes' level is set at once after a supply ramp (notes/gm-cmfb-slow-path.md).
* The reference diode is wide-swing cascoded; the boosters hold each fold node at
* the reference's own drain voltage xsd, so the ratio holds at every corner.
XMRF sref ib vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
XMSD xsd sref vss vss sg13_lv_nmos w=44u l=4u ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u
XMSDK sref ncas xsd vss sg13_lv_nmos w=57u l=1u ng=6 as=13.68p ad=10.83p ps=78.88u pd=59.28u
* 12 units each
XMSP xp sref vss vss sg13_lv_nmos w=132u l=4u ng=12 as=28.38p ad=25.08p ps=159.2u pd=136.6u
XMSN xn sref vss vss sg13_lv_nmos w=132u l=4u ng=12 as=28.38p ad=25.08p ps=159.2u pd=136.6u

* ---- fold sinks: CMFB trim pair --------------------------------------------------------
* 2.4 x MCL2, 24 uA at balance: tails plus sources less the fixed share, less 1 uA
* that centres the n1 CM on vcm_ref over the corners (-0.8 to +1.6 mV, gm_dr1,
* cm_err_mv). The trim pair is the loop's only path, and its ratio sets the loop's
* transconductance. l=1u keeps the gate load on cmo small (the loop's second pole).
XMRP xp cmi vss vss sg13_lv_nmos w=105.8u l=1u ng=19 as=20.94p ad=20.94p ps=118.9u pd=118.9u
XMRN xn cmi vss vss sg13_lv_nmos w=105.8u l=1u ng=19 as=20.94p ad=20.94p ps=118.9u pd=118.9u

* ---- NMOS cascodes -------------------------------------------------------------------
* 17.5 uA at rest, about 2.5 x the peak signal current of 7 uA at 200 mVppd. Short and
* narrow for a small gate: the boosters must drive it at 1 MHz.
XMKP n1p gkp xp vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
XMKN n1n gkn xn vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* ---- cascode boosters ---------------------------------------------------------------
* Each booster holds its fold node on xsd by driving its cascode's gate. Without them
* the fold node moves with the cascode current and with v(n1), its sinks took 10-22 %
* of the signal current and HD3 read -54 to -61 dBc at tt
* (notes/gm-fold-share-distortion.md). PMOS inputs, because the fold sits at 0.1 V.
* tail, 2 units = 5 uA; one unit left the booster too slow at 1 MHz
* input pair 40u/2u in weak inversion and NMOS mirror load 4u/4u, large for low
* flicker noise
XMBTP btp ib vdd vdd sg13_lv_pmos w=9.6u l=2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
XMBAP gkp xp btp vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMBRP bdp xsd btp vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMBDP bdp bdp vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBLP gkp bdp vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBTN btn ib vdd vdd sg13_lv_pmos w=9.6u l=2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
XMBAN gkn xn btn vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMBRN bdn xsd btn vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMBDN bdn bdn vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBLN gkn bdn vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- PMOS sources -------------------------------------------------------------------
* 7 units = 17.5 uA per side, under weak-inversion cascodes that keep them off n1
XMUP up ib vdd vdd sg13_lv_pmos w=33.6u l=2u ng=7 as=7.104p ad=7.104p ps=41.36u pd=41.36u
XMUN un ib vdd vdd sg13_lv_pmos w=33.6u l=2u ng=7 as=7.104p ad=7.104p ps=41.36u pd=41.36u
XMUKP n1p pcas up vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMUKN n1n pcas un vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* ---- common-mode feedback --------------------------------------------------------------
* sense: two rhigh of 500 kOhm, 1 MOhm across the n1 pair
XRSP n1p cm vss rhigh w=0.5u l=183.5u
XRSN n1n cm vss rhigh w=0.5u l=183.5u
* About 80 fF across each sense resistor. With MC1's gate on cm the sense is a lag
* from about 3 to 4 MHz; 40 fF there left 45 degrees of margin at fast_hot
* (notes/gm-fold-cmfb-margin.md). Together they put 40 fF across n1.
XCSP n1p cm cap_cmim w=7.2u l=7.2u
XCSN n1n cm cap_cmim w=7.2u l=7.2u
* amplifier tail, 8 units = 20 uA
XMCT ct ib vdd vdd sg13_lv_pmos w=38.4u l=2u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u
* matched pair, 16u/0.5u for a small gate on cm
XMC1 ca cm ct vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMC2 cmo vcm_ref ct vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* Both loads are wide-swing cascoded diodes like the sink reference, so MCL2's
* main device sits at the trim pair's drain voltage and the mirror holds.
XMCL1 xca ca vss vss sg13_lv_nmos w=44u l=1u ng=8 as=10.01p ad=8.36p ps=58.64u pd=47.04u
XMCL1K ca ncas xca vss sg13_lv_nmos w=57u l=1u ng=6 as=13.68p ad=10.83p ps=78.88u pd=59.28u
XMCL2 xcl cmo vss vss sg13_lv_nmos w=44u l=1u ng=8 as=10.01p ad=8.36p ps=58.64u pd=47.04u
XMCL2K cmo ncas xcl vss sg13_lv_nmos w=57u l=1u ng=6 as=13.68p ad=10.83p ps=78.88u pd=59.28u

* ---- estimated wire loads ---------------------------------------------------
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
XCW26 gkp vss cparasitic c=2f
XCW27 gkn vss cparasitic c=2f
XCW28 btp vss cparasitic c=2f
XCW29 btn vss cparasitic c=2f
XCW30 bdp vss cparasitic c=2f
XCW31 bdn vss cparasitic c=2f
XCW32 xca vss cparasitic c=2f
XCW33 xur vss cparasitic c=2f
.ends bierot_gm
