* bierot_gm: input RC pole, source-degenerated PMOS pair with split tails, weak-inversion
* NMOS sinks (a fixed mirror share and a CMFB trim pair), resistive-sense common-mode
* feedback.
*
* inp inn   filter input, 0.2 V common mode, at most +-0.1 V differential
* ib        the bias cell sinks 10 uA out of the PMOS diode MPB here
* vcm_ref   n-node common-mode reference from the bias cell (drives one gate, MC2)
* n1p n1n   outputs: the pair's drains and the sinks, into the filter's n1 nodes;
*           n1p rises with inp
* cmo       CMFB amplifier output (the diode MCL2)
* cmi       gates of the CMFB trim pair; the top ties cmo and cmi, a bench may break it
*
* Gm: a differential input vid moves each side's drain current by Gm*vid,
* Gm = 1/(n*RS + 2/gm_pair), 98.8 uS at tt in benches/blocks/gm_dr1.sp (n ~1.25, the
* pair's slope factor: its bulk is on vdd); n*RS (rppd) is about 80 % of 1/Gm, so Gm
* follows rppd.
* Current: ib 10 + tails 2 x 30 + sink reference 10 + CMFB tail 20 = 100 uA.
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
* each side drains into the opposite n1 node: inp up takes current from n1n, so n1p
* rises with inp (the core and follower keep the sign: outp rises with inp)
* w/l=400 at 30 uA: IC ~0.3, near weak inversion for the largest gm/I (2/gm ~3 kOhm
* against n*RS ~8 kOhm), bulk on vdd: the body effect raises Vsg so the drains may reach 0.46 V
* at ff/85 C/1.08 V with the gate at 0.25 V; 100 um^2 for ~0.3 mV offset
XMIP n1n inpf sp vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XMIN n1p innf sn vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
* degeneration between the sources, 6.4 kOhm rppd (Gm ~99 uS, not 64: the block's output
* conductance, ~27 uS a side, takes part of Gm*Req's gain); Gm follows rppd (+-10 %)
XRS sp sn vss rppd w=1u l=24.9u

* ---- sinks: fixed share ----------------------------------------------------------
* Half of each side's current is a fixed mirror, not in the CMFB loop, so the n nodes'
* common mode starts at once after a supply ramp (no slow path through a large gate).
* Its share of a tail moves from 41 % to 50 % over the four corners (the sinks' drain
* sits at the n nodes' level, MSD's at its own Vgs, 0.1-0.26 V; benches/blocks/gm_cmfb.sp
* operating points), which the trim pair takes up.
* reference: 4 PMOS units = 10 uA into the diode MSD (the sinks' own finger, 1 uA each)
XMRF sref ib vdd vdd sg13_lv_pmos w=19.2u l=2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
XMSD sref sref vss vss sg13_lv_nmos w=110u l=2u ng=10 as=24.2p ad=20.9p ps=136.4u pd=113.8u
* sinks: 12 fingers of 11 um / 2 um, 1.2 x MSD: ~14 uA at the n nodes' 0.30 V (MSD sits
* at 0.18 V; the lv devices gain ~0.8 %/10 mV of drain voltage), chosen so that the n
* nodes' CM sits on vcm_ref at tt; w/l=66 at ~1.2 uA a finger: IC ~0.2, weak inversion;
* 264 um^2 each (design review DR4, offset row)
XMSP n1p sref vss vss sg13_lv_nmos w=132u l=2u ng=12 as=28.38p ad=25.08p ps=159.2u pd=136.6u
XMSN n1n sref vss vss sg13_lv_nmos w=132u l=2u ng=12 as=28.38p ad=25.08p ps=159.2u pd=136.6u

* ---- sinks: CMFB trim pair ----------------------------------------------------------
* 1.5 x the amplifier's output diode MCL2: ~16 uA each at balance (half a tail); the
* loop moves it over 0..30 uA; it carries 15.6-17.5 uA over the four corners;
* 200 um^2 each, the same 6.6 um / 2 um fingers as MCL2
XMRP n1p cmi vss vss sg13_lv_nmos w=99u l=2u ng=15 as=19.8p ad=19.8p ps=111.6u pd=111.6u
XMRN n1n cmi vss vss sg13_lv_nmos w=99u l=2u ng=15 as=19.8p ad=19.8p ps=111.6u pd=111.6u

* ---- common-mode feedback ----------------------------------------------------------
* sense: two rhigh of 500 kOhm (w=0.5u), 1 MOhm across the n1 pair (32 x Req)
XRSP n1p cm vss rhigh w=0.5u l=183.5u
XRSN n1n cm vss rhigh w=0.5u l=183.5u
* 40 fF across each sense resistor: above 10 MHz the divider is capacitive, which
* cancels the pole of 250 kOhm with the amplifier's gate (~0.1 pF); adds 20 fF across n1
XCSP n1p cm cap_cmim w=5.1u l=5.1u
XCSN n1n cm cap_cmim w=5.1u l=5.1u
* amplifier tail: 8 PMOS units = 20 uA, 10 uA a side at balance: the current sets the
* gm of MCL2, and so the pole at cmo (trim gates ~1.3 pF) above the loop's unity gain
XMCT ct ib vdd vdd sg13_lv_pmos w=38.4u l=2u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u
* PMOS pair (inputs at 0.2-0.3 V), w/l=64: IC ~0.6 at 10 uA, gm/I ~22/V; 16 um^2 gates,
* their pole with the sense resistors cancelled by XCSP/XCSN
XMC1 ca cm ct vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMC2 cmo vcm_ref ct vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* diode loads: a low, wide-band gain so that the n1 nodes' capacitance sets the loop's
* dominant pole; MCL2 is the trim pair's reference, 10 fingers of 6.6 um / 2 um
XMCL1 ca ca vss vss sg13_lv_nmos w=66u l=2u ng=10 as=14.52p ad=12.54p ps=83.6u pd=69.8u
XMCL2 cmo cmo vss vss sg13_lv_nmos w=66u l=2u ng=10 as=14.52p ad=12.54p ps=83.6u pd=69.8u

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
.ends bierot_gm
