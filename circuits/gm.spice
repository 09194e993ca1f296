* bierot_gm: folded transconductor with common-mode feedback

.subckt bierot_gm vdd vss inp inn ib vcm_ref n1p n1n cmo cmi bop bon gkp gkn

* ---- input RC pole ----------------------------------------------------------------
* 5 kOhm rppd per side; the differential cmim is split into two anti-parallel halves
* so that each side carries one bottom plate. With the pair's gates the pole sits at
* 23.6 MHz at tt, 20.3 at slow_cold and 27.6 at fast_hot (gm_dr1, input_pole_mhz).
* 13 um plates, up from 11.2 um, make up for the smaller gate of the w/l=400 pair.
XRIP inp inpf vss rppd w=1u l=19.2u
XRIN inn innf vss rppd w=1u l=19.2u
XCIA inpf innf cap_cmim w=13u l=13u
XCIB innf inpf cap_cmim w=13u l=13u

* ---- PMOS bias mirror ---------------------------------------------------------------
* diode, 4 units, fed 10 uA by the bias cell; the unit of every PMOS mirror here is
* w=4.8u l=2u at 2.5 uA (9.6u/4u where a mirror is long)
XMPB ib ib vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u

* ---- pair, tails and degeneration ---------------------------------------------------
* This group alone is sliced for the bandwidth modes; nothing else runs into it.
* split tails, 15 units = 37.5 uA per side, a quarter more than before the fold. At
* l=4u (unit 9.6u/4u, the same overdrive as the earlier 4.8u/2u) their mismatch costs
* the input offset 0.33 mV of sigma where l=2u cost 0.66 mV (gm_offset, the tails'
* mismatch alone; notes/gm-trim-offset.md).
XMTP sp ib vdd vdd sg13_lv_pmos w=144u l=4u ng=15 as=28.8p ad=28.8p ps=159.6u pd=159.6u
XMTN sn ib vdd vdd sg13_lv_pmos w=144u l=4u ng=15 as=28.8p ad=28.8p ps=159.6u pd=159.6u
* w/l=400 at 0.5 um puts the pair near weak inversion, so most of 1/Gm is RS. Its
* own current reads -65.5 to -68.5 dBc along gm_dr1's trajectory at tt,
* cold_fast_passives and fast_hot_low_supply. The gate area stays that of the
* earlier 50u/2u pair. The drains sit on the fold nodes, at least 0.41 V below the
* sources.
XMIP xn inpf sp vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XMIN xp innf sn vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
* degeneration, 10.4 kOhm rppd: Gm = 1/(n*RS + 2/gm_pair) per side, and RS makes up
* most of 1/Gm, so Gm follows rppd
XRS sp sn vss rppd w=1u l=40u

* ---- cascode bias -------------------------------------------------------------------
* One unit into a narrow diode sets ncas, and with it the fold nodes at 3.6-3.9 kT/q
* (through MSDK and the boosters), which leaves the n1 cascodes 3.3-4.5 kT/q at the
* lowest node excursion (gm_dr1, fold_vds_ut and casc_vds_min_ut). The fold level is
* a trade: lower, it gives the cascodes room at cold_fast_passives; higher, it takes
* the sinks off their knee, where their output conductance turns the boosters' offset
* and noise into current at n1 and their drain capacitance slows the boosters' loops.
* 2.6 um reads the best HD3 over the five corners with the boosters below
* (notes/gm-booster-loop.md): 2.5 um left the transfer 0.29 dB of peaking at
* cold_fast_passives, and 3 um -62.2 dBc at fast_hot_low_supply.
XMRK ncas ib vdd vdd sg13_lv_pmos w=4.8u l=2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMKB ncas ncas vss vss sg13_lv_nmos w=2.6u l=2u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
* Two sink units through a narrow PMOS diode, 2u/3u: pcas holds the PMOS sources at
* 0.24-0.31 V of source-drain voltage, so their cascodes keep at least 0.28 V at the
* top of the range at 1.08 V and 85 C (gm_dr1, src_vsd_v and src_casc_vsd_min_v).
* At l=8u the sources took 0.5 V and left their cascodes 0.10 V there. One unit
* (2.5 uA) brought pcas down from vdd after a supply ramp only at 0.45-0.5 us at
* slow_cold, the PMOS sources off until then (notes/gm-trim-offset.md).
XMUR xur sref vss vss sg13_lv_nmos w=22u l=4u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u
XMURK pcas ncas xur vss sg13_lv_nmos w=28u l=1u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u
XMUB pcas pcas vdd vdd sg13_lv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- fold sinks: fixed share ----------------------------------------------------------
* 47.5 of each side's 55 uA is a fixed mirror, outside the CMFB loop, so the fold
* nodes' level is set at once after a supply ramp (notes/gm-cmfb-slow-path.md), and
* so that the trim pair, whose short devices matched worst per uA, carries little
* (design review R6.1, notes/gm-trim-offset.md). The reference diode is wide-swing
* cascoded; the boosters hold each fold node at the reference's own drain voltage
* xsd, so the ratio holds at every corner. The reference carries 15 uA (6 units): at
* 10 uA its line, which now gates 19 units a side, left the n1 CM 0.23 V low at
* 450 ns after a supply ramp at cold_fast_passives, and the PMOS sources' cascode
* bias pcas, fed from the same line, with it (notes/gm-trim-offset.md).
XMRF sref ib vdd vdd sg13_lv_pmos w=28.8u l=2u ng=6 as=6.912p ad=5.472p ps=41.28u pd=31.08u
XMSD xsd sref vss vss sg13_lv_nmos w=66u l=4u ng=6 as=15.84p ad=12.54p ps=90.88u pd=68.28u
XMSDK sref ncas xsd vss sg13_lv_nmos w=85.5u l=1u ng=9 as=17.67p ad=17.67p ps=98.72u pd=98.72u
* start-up of sref: the sinks' gates, about 10 pF, which 15 uA alone took to their
* level 300 ns after the supply ramp at slow_cold. While sref is low the sinks are off
* and the PMOS sources lift the fold nodes toward vdd, so each fold node's follower
* here charges sref; as the sinks conduct, the fold nodes fall to 0.08 V, under sref,
* and the followers are off (Vgs about -0.2 V) with no current and no mismatch. w/l 2
* gives tens of uA when a fold node sits at 1 V; their gates add under 1 fF to it
* (notes/gm-startup-cold.md).
XMQP vdd xp sref vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN vdd xn sref vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 19 units each (the sink unit is w=11u l=4u at 2.5 uA). Their mismatch is the largest
* part of the input offset left (1.2 mV of sigma); at l=5u the whole read 1.61 mV
* against 1.67, but their drain capacitance on the fold node raised the boosters'
* transfer peaking to 0.45 dB
XMSP xp sref vss vss sg13_lv_nmos w=209u l=4u ng=19 as=41.36p ad=41.36p ps=227.52u pd=227.52u
XMSN xn sref vss vss sg13_lv_nmos w=209u l=4u ng=19 as=41.36p ad=41.36p ps=227.52u pd=227.52u

* ---- fold sinks: CMFB trim pair --------------------------------------------------------
* cmi is the trim pair's gates and cmo the CMFB amplifier's output: the top ties them,
* and a bench may break the loop there.
* About 6 uA at balance, 11 % of the fold node's current: tails plus sources less the
* fixed share. 12 fingers against MCL2's 12, 0.3 % wider, which centres the n1 CM on
* vcm_ref over the corners (gm_dr1, cm_err_mv). The trim pair is the loop's only path.
* l=2.5u, in strong inversion and narrow: its current mismatch falls with length and
* hardly with width there, while its gate is the load on cmo (the loop's second
* pole); at l=1u, 24 uA, it set 63 % of the offset variance, and at l=3u the loop kept
* 53 degrees at fast_hot (notes/gm-trim-offset.md).
XMRP xp cmi vss vss sg13_lv_nmos w=16.55u l=2.5u ng=12 as=3.558p ad=3.145p ps=24.468u pd=21.11u
XMRN xn cmi vss vss sg13_lv_nmos w=16.55u l=2.5u ng=12 as=3.558p ad=3.145p ps=24.468u pd=21.11u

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
* The booster's output (bop, bon) reaches its cascode's gate (gkp, gkn) through the
* ports, which the top ties, so that benches/blocks/gm_boost.sp can break the loop
* there. Its loop must cross unity fast enough to hold the fold node at 1 and 3 MHz
* (HD3) and slowly enough for the fold node's own pole and the input pair's charge
* feed-through: 40u/2u inputs at 5 uA left 9-19 degrees of margin (notes/gm-booster-loop.md).
* tail, 4 units = 10 uA: at 5 uA an input pair large enough for its offset (which the
* sinks' output conductance turns into current at n1) was too slow for its own area
* input pair 60u/1u in weak inversion: 80u/1u left the fold node 0.07 dB more peaking at
* cold_fast_passives for the same crossing, and 60 um2 keeps the offset within 0.03 mV
* NMOS mirror load 6u/6u: 36 um2 for the load's share of the offset, 0.3 mV2 less than
* 4u/4u; its mirror's pole, near 10 MHz, lies well below the loop's crossing, where
* it costs little phase
* Compensation, 250 fF in series with 22 kOhm rppd from the output. The capacitor sets
* the loop's crossing at 22-40 MHz, and the resistor's zero buys the phase that the
* fold node's pole takes. The whole filter's HD3 at cold_fast_passives follows that
* crossing (310 fF and 14 kOhm, 31 MHz there, read 0.26 dB worse), while the
* transfer's peaking there bounds it (notes/gm-booster-loop.md).
XMBTP btp ib vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
XMBAP bop xp btp vdd sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMBRP bdp xsd btp vdd sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMBDP bdp bdp vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBLP bop bdp vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCCP bop bzp cap_cmim w=12.9u l=12.9u
XRZP bzp vss vss rppd w=0.5u l=42u
XMBTN btn ib vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
XMBAN bon xn btn vdd sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMBRN bdn xsd btn vdd sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMBDN bdn bdn vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBLN bon bdn vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCCN bon bzn cap_cmim w=12.9u l=12.9u
XRZN bzn vss vss rppd w=0.5u l=42u

* ---- PMOS sources -------------------------------------------------------------------
* 7 units = 17.5 uA per side, under weak-inversion cascodes that keep them off n1;
* l=4u (unit 9.6u/4u) for their share of the offset, as the tails
XMUP up ib vdd vdd sg13_lv_pmos w=67.2u l=4u ng=7 as=14.208p ad=14.208p ps=79.76u pd=79.76u
XMUN un ib vdd vdd sg13_lv_pmos w=67.2u l=4u ng=7 as=14.208p ad=14.208p ps=79.76u pd=79.76u
XMUKP n1p pcas up vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMUKN n1n pcas un vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* ---- common-mode feedback --------------------------------------------------------------
* sense: two rhigh of 500 kOhm, 1 MOhm across the n1 pair
XRSP n1p cm vss rhigh w=0.5u l=183.5u
XRSN n1n cm vss rhigh w=0.5u l=183.5u
* About 120 fF across each sense resistor. With MC1's gate on cm the sense is a lag
* from about 3 to 4 MHz; 40 fF there left 45 degrees of margin at fast_hot
* (notes/gm-fold-cmfb-margin.md), 80 fF 59 degrees, and with the smaller trim pair's
* loop 56 degrees there (notes/gm-trim-offset.md). Each side of n1 sees one of them.
XCSP n1p cm cap_cmim w=8.8u l=8.8u
XCSN n1n cm cap_cmim w=8.8u l=8.8u
* amplifier tail, 8 units = 20 uA
XMCT ct ib vdd vdd sg13_lv_pmos w=38.4u l=2u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u
* matched pair, 16u/0.5u for a small gate on cm
XMC1 ca cm ct vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMC2 cmo vcm_ref ct vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* Both loads are wide-swing cascoded diodes like the sink reference, so MCL2's
* main device sits at the trim pair's drain voltage and the mirror holds. The loop's
* gain comes from the amplifier rather than from the trim pair's ratio: MCX mirrors
* 8 of MCL1's 20 fingers (4 uA) out of cmo, so MCL2 carries 6 uA and receives MC1's
* signal as well as MC2's, 1.4 times MC2's alone. All four devices share the trim
* pair's finger and length, so ca and cmo sit at one voltage and MC1 and MC2 at one
* drain voltage: with MCL1 at l=1u the n1 CM moved by 3 mV over the corners.
XMCL1 xca ca vss vss sg13_lv_nmos w=27.5u l=2.5u ng=20 as=5.638p ad=5.225p ps=38.45u pd=35.1u
XMCL1K ca ncas xca vss sg13_lv_nmos w=57u l=1u ng=6 as=13.68p ad=10.83p ps=78.88u pd=59.28u
XMCX xcx ca vss vss sg13_lv_nmos w=11u l=2.5u ng=8 as=2.503p ad=2.09p ps=17.39u pd=14.04u
XMCXK cmo ncas xcx vss sg13_lv_nmos w=22.8u l=1u ng=4 as=6.042p ad=4.332p ps=36.32u pd=24.32u
XMCL2 xcl cmo vss vss sg13_lv_nmos w=16.5u l=2.5u ng=12 as=3.548p ad=3.135p ps=24.41u pd=21.06u
XMCL2K cmo ncas xcl vss sg13_lv_nmos w=34.2u l=1u ng=6 as=8.208p ad=6.498p ps=48.48u pd=36.48u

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
.ends bierot_gm
