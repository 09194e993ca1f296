* bierot_gm: input RC pole, source-degenerated PMOS pair with split tails, weak-inversion
* NMOS sinks with a CMFB trim pair, resistive-sense common-mode feedback.
*
* inp inn   filter input, 0.2 V common mode, at most +-0.1 V differential
* ib        the bias cell sinks 10 uA out of the PMOS diode MPB here
* vcm_ref   n-node common-mode reference from the bias cell (drives one gate, MC2)
* n1p n1n   outputs: the pair's drains and the sinks, into the filter's n1 nodes
* cmo       CMFB amplifier output (the diode MCL2)
* cmi       gates of the CMFB trim pair; the top ties cmo and cmi, a bench may break it
*
* Gm: a differential input vid moves each side's drain current by Gm*vid,
* Gm = 1/(n*RS + 2/gm_pair) = 64 uS at tt (n ~1.25, the pair's slope factor: its bulk is
* on vdd); n*RS (rppd) is about 80 % of 1/Gm, so Gm follows rppd.
* Current: ib 10 + tails 2 x 30 + CMFB tail 5 = 75 uA.
*
* PMOS mirror unit: w=4.8u l=2u, 2.5 uA (IC about 4: Vdsat ~0.12 V, so a tail still has
* room at slow_cold, where the pair's sources reach ~0.75 V on a 1.08 V supply).

.subckt bierot_gm vdd vss inp inn ib vcm_ref n1p n1n cmo cmi

* ---- input RC pole, ~25 MHz differential -------------------------------------
* series rppd per side, 5 kOhm (w=1u l=19.2u), tracks process with the other rppd
XRIP inp inpf vss rppd w=1u l=19.2u
XRIN inn innf vss rppd w=1u l=19.2u
* differential cmim, split into two anti-parallel halves so each side carries one
* bottom plate: 2 x 0.23 pF across, i.e. 0.91 pF per side for the differential mode;
* with the pair's gates ~1.25 pF: 5.1 kOhm x 1.25 pF, 25 MHz at tt (21 / 30 MHz with
* slow / fast passives)
XCIA inpf innf cap_cmim w=12.3u l=12.3u
XCIB innf inpf cap_cmim w=12.3u l=12.3u

* ---- PMOS bias mirror (gate line ib) -------------------------------------------
* diode, 4 units = 10 uA, taken by the bias cell's ib_gm
XMPB ib ib vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
* split tails, 12 units = 30 uA per side (the most the sinks may carry: HD3 of the pair
* falls as 1/I^3); 115 um^2 each: sigma(dI) ~0.3 % (0.6 mV input-referred)
XMTP sp ib vdd vdd sg13_lv_pmos w=57.6u l=2u ng=12 as=12.38p ad=10.94p ps=72.36u pd=62.16u
XMTN sn ib vdd vdd sg13_lv_pmos w=57.6u l=2u ng=12 as=12.38p ad=10.94p ps=72.36u pd=62.16u

* ---- degenerated input pair ------------------------------------------------------
* w/l=400 at 30 uA: IC ~0.3, near weak inversion for the largest gm/I (2/gm ~3 kOhm
* against n*RS ~12 kOhm), bulk on vdd: the body effect raises Vsg so the drains may reach 0.46 V
* at ff/85 C/1.08 V with the gate at 0.25 V; 100 um^2 for ~0.3 mV offset
XMIP n1p inpf sp vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XMIN n1n innf sn vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
* degeneration between the sources, 11.2 kOhm rppd: Gm follows rppd (+-10 %)
XRS sp sn vss rppd w=1u l=43.6u

* ---- sinks ---------------------------------------------------------------------
* The sinks are a 10:1 mirror of the CMFB amplifier's output diode MCL2 (3 fingers of
* 11 um), the trim pair a 1:1 one, both driven from cmi, so that the whole n-side
* current follows the CMFB and no mirror-ratio error (the lv devices gain 5-15 % per
* 0.1-0.5 V of drain voltage) has to be met by a 10 % trim. RF with the sinks' gate
* capacitance (several pF) makes the sinks' path slow (its pole lies well below the
* loop's unity gain, 0.2-0.6 MHz over corners): there only the trim pair acts, and the sinks' large gates stay off the fast node.
* At balance the amplifier's halves carry 2.5 uA each and the n side 12 x 2.5 uA,
* equal to the tails (6 x the amplifier's 5 uA tail, the same PMOS unit).
XRF cmi nbg vss rhigh w=0.5u l=183.5u
* sinks: 30 fingers (10 x MCL2), ~27.5 uA (90 % of a tail); w/l=165, IC ~0.2 (weak inversion);
* 660 um^2 each for ~1.3 mV input-referred offset (design review DR4)
XMSP n1p nbg vss vss sg13_lv_nmos w=330u l=2u ng=30 as=66p ad=62.7p ps=364u pd=341.4u
XMSN n1n nbg vss vss sg13_lv_nmos w=330u l=2u ng=30 as=66p ad=62.7p ps=364u pd=341.4u
* CMFB trim pair (fast path): ~2.7 uA each (9 %) at balance; 66 um^2 for ~0.4 mV offset;
* the same 3 fingers of 11 um / 2 um as MCL2, which they mirror 1:1 when cmi = cmo
XMRP n1p cmi vss vss sg13_lv_nmos w=33u l=2u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u
XMRN n1n cmi vss vss sg13_lv_nmos w=33u l=2u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u

* ---- common-mode feedback ----------------------------------------------------------
* sense: two rhigh of 500 kOhm (w=0.5u), 1 MOhm across the n1 pair (Req/32)
XRSP n1p cm vss rhigh w=0.5u l=183.5u
XRSN n1n cm vss rhigh w=0.5u l=183.5u
* amplifier tail: 2 PMOS units = 5 uA
XMCT ct ib vdd vdd sg13_lv_pmos w=9.6u l=2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
* PMOS pair (inputs at 0.26-0.34 V), w/l=32 (IC ~0.3, most gm per uA); 8 um^2 gates keep
* the sense pole (250 kOhm x gate) far above the loop's unity gain
XMC1 ca cm ct vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMC2 cmo vcm_ref ct vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* diode loads: a low, wide-band gain (~0.5) so that the n1 nodes' capacitance sets the
* fast path's dominant pole; MCL2 is the reference of the trim pair and of the sinks
XMCL1 ca ca vss vss sg13_lv_nmos w=33u l=2u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u
XMCL2 cmo cmo vss vss sg13_lv_nmos w=33u l=2u ng=3 as=7.92p ad=7.92p ps=45.44u pd=45.44u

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
XCW17 nbg vss cparasitic c=3f
.ends bierot_gm
