* bierot_gm: transconductor with common-mode feedback

* sign, Gm and current
* n1p rises with inp. cmo is the CMFB amplifier's output and cmi the trim pair's
* gates: the top ties them, a bench may break the loop there.
* Gm = 1/(n*RS + 2/gm_pair) per side, n ~1.25 (pair bulk on vdd); n*RS is about 60 %
* of 1/Gm, so Gm follows rppd. The figures in this file are schematic, from
* `signoff sim signoff/bierot.toml gm_dr1 gm_cmfb --corner tt,slow_cold,fast_hot,cold_fast_passives --samples 0`:
* Gm 68.7, 69.5, 69.1 and 78.0 uS at tt, slow_cold, fast_hot and cold_fast_passives,
* output conductance 6.5-7.7 uS a side, closed-loop HD3 -59.5, -61.9, -54.3 and
* -58.3 dBc at 200 mVppd, CMFB loop gain 23-25.5 dB with 65-67 degrees of margin.
* Current: ib 10 + tails 2 x 30 + sink reference 7.5 + cascode bias 2.5 + CMFB 20 = 100 uA.
* PMOS mirror unit: w=4.8u l=2u, 2.5 uA.

.subckt bierot_gm vdd vss inp inn ib vcm_ref n1p n1n cmo cmi

* ---- input RC pole ----------------------------------------------------------------
* 5 kOhm rppd per side; the differential cmim is split into two anti-parallel halves
* so that each side carries one bottom plate. With the pair's gates the pole sits at
* 24.7 MHz at tt, 22.1 at slow_cold and 27.9 at fast_hot (gm_dr1, input_pole_mhz).
XRIP inp inpf vss rppd w=1u l=19.2u
XRIN inn innf vss rppd w=1u l=19.2u
XCIA inpf innf cap_cmim w=11.2u l=11.2u
XCIB innf inpf cap_cmim w=11.2u l=11.2u

* ---- PMOS bias mirror ---------------------------------------------------------------
* diode, 4 units, fed 10 uA by the bias cell
XMPB ib ib vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
* split tails, 12 units = 30 uA per side, the budget's largest: the pair's HD3 falls
* as (Gm/I)^3
XMTP sp ib vdd vdd sg13_lv_pmos w=57.6u l=2u ng=12 as=12.38p ad=10.94p ps=72.36u pd=62.16u
XMTN sn ib vdd vdd sg13_lv_pmos w=57.6u l=2u ng=12 as=12.38p ad=10.94p ps=72.36u pd=62.16u

* ---- degenerated input pair -------------------------------------------------------
* Each side drains into the opposite n1 node, so n1p rises with inp.
* w/l=25 puts the pair in moderate inversion on purpose: its sources then sit
* higher, and at fast_hot the drain at the top of the swing keeps 0.26 V of
* source-drain voltage. A weak-inversion pair (w/l=400) left 0.11 V there
* (notes/gm-fast-hot-headroom.md).
XMIP n1n inpf sp vdd sg13_lv_pmos w=50u l=2u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
XMIN n1p innf sn vdd sg13_lv_pmos w=50u l=2u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
* degeneration, 6.9 kOhm rppd
XRS sp sn vss rppd w=1u l=27u

* ---- cascode bias -------------------------------------------------------------------
* One unit into a narrow diode puts ncas about 3 kT/q above the cascodes' own Vgs,
* so every bottom device below a cascode sits at ~3 kT/q (PTAT) at every corner and
* each cascode keeps 4.0-5.2 kT/q at the lowest node excursion (gm_dr1,
* casc_vds_min_ut).
XMRK ncas ib vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMKB ncas ncas vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ---- sinks: fixed share ---------------------------------------------------------------
* About 24 uA of each side's 30 uA is a fixed mirror, outside the CMFB loop, so the
* n nodes' common mode starts at once after a supply ramp; the trim pair carries
* the other 6 uA at balance (operating point of gm_dr1's closed loop, tt).
* The reference diode is wide-swing cascoded like the outputs, so its bottom device
* sits at the outputs' drain voltage and the mirror ratio holds at every corner. A
* plain diode sits at its own Vgs instead, which falls as the temperature rises.
XMRF sref ib vdd vdd sg13_lv_pmos w=14.4u l=2u ng=3 as=3.456p ad=3.456p ps=20.64u pd=20.64u
XMSD xsd sref vss vss sg13_lv_nmos w=44u l=4u ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u
XMSDK sref ncas xsd vss sg13_lv_nmos w=25u l=1u ng=4 as=6.625p ad=4.75p ps=39.62u pd=26.52u
* 11 fingers of 11.3 um / 4 um, 2.8 x MSD, 496 um^2 each. At l=8u the sinks' gates
* held sref too long after a supply ramp (notes/gm-cmfb-slow-path.md).
XMSP xp sref vss vss sg13_lv_nmos w=124u l=4u ng=11 as=25.25p ad=25.25p ps=139.8u pd=139.8u
XMSN xn sref vss vss sg13_lv_nmos w=124u l=4u ng=11 as=25.25p ad=25.25p ps=139.8u pd=139.8u

* ---- sinks: CMFB trim pair --------------------------------------------------------------
* 1.5 x MCL2; l=1u keeps the gate load on cmo small (the loop's second pole), which
* the cascode makes possible: the trim's own output conductance no longer reaches n1
XMRP xp cmi vss vss sg13_lv_nmos w=66u l=1u ng=12 as=14.19p ad=12.54p ps=82.16u pd=70.56u
XMRN xn cmi vss vss sg13_lv_nmos w=66u l=1u ng=12 as=14.19p ad=12.54p ps=82.16u pd=70.56u

* ---- sink cascodes -------------------------------------------------------------------
* They take the sinks' output conductance off n1: gout falls from ~27 uS to 6.5-7.7 uS
* per side, which lowers the Gm that the passband gain needs and so the pair's HD3.
XMKP n1p ncas xp vss sg13_lv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMKN n1n ncas xn vss sg13_lv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* ---- common-mode feedback --------------------------------------------------------------
* sense: two rhigh of 500 kOhm, 1 MOhm across the n1 pair
XRSP n1p cm vss rhigh w=0.5u l=183.5u
XRSN n1n cm vss rhigh w=0.5u l=183.5u
* 40 fF across each sense resistor cancels the pole of 250 kOhm with the amplifier's
* gate; adds 20 fF across n1
XCSP n1p cm cap_cmim w=5.1u l=5.1u
XCSN n1n cm cap_cmim w=5.1u l=5.1u
* amplifier tail, 8 units = 20 uA
XMCT ct ib vdd vdd sg13_lv_pmos w=38.4u l=2u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u
* The n1 CM is set 1-20 mV above vcm_ref on purpose, because vcm_ref alone
* leaves the sinks less than 7 kT/q at cold_fast_passives (0.245 V). Two parts make
* the offset: MC2 a quarter as wide as MC1 (the ratio on vcm_ref's side, so that
* the cm node's gate load stays MC1's), and the plain diode MCL2, whose drain sits
* at its own Vgs above the trim pair's 3 kT/q and so gains most when cold.
XMC1 ca cm ct vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMC2 cmo vcm_ref ct vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* diode loads; MCL2 is the trim pair's reference
XMCL1 ca ca vss vss sg13_lv_nmos w=44u l=1u ng=8 as=10.01p ad=8.36p ps=58.64u pd=47.04u
XMCL2 cmo cmo vss vss sg13_lv_nmos w=44u l=1u ng=8 as=10.01p ad=8.36p ps=58.64u pd=47.04u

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
.ends bierot_gm
