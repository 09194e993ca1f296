* bierot_bias: bias mirrors and common-mode reference

.subckt bierot_bias vdd vss iref pd ib_gm ib_fol vcm_ref

* ---- power-down --------------------------------------------------------------
* inverter for pd: minimum-size, draws only leakage when static
XMIP pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pd pulls the cascode gate line (iref) to vss: 10 uA through ~2 kOhm leaves < 25 mV, so
* every cascode is off and nb follows iref through RC (no current); the reference
* current is dumped here
XMSWR iref pd vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* pdb low pulls the PMOS gate line to vdd, so the PMOS sources cannot float on
XMSWP pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pdb low pulls the two mirror outputs to vdd as well, the gate lines of the gm block's
* and the follower's PMOS mirrors: left to the diodes alone, those lines (tens of pF of
* PMOS gate in the gm block) rise toward vdd only as fast as the diodes' falling current
* charges them, and the mirrors kept drawing tens of uA for microseconds after pd
* (pd_current; notes/bias-pd-mirror-lines.md). l=0.5u keeps their leakage in operation
* to a few nA, under 0.1 % of the 10 uA outputs.
XMSWG ib_gm pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSWF ib_fol pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* header of the two PTAT followers: off in pd (at Vgs=0 their w/l=96 still leaks ~0.1 uA
* at 27 C, far more when hot); in operation ~2 mV drop at 1 uA
XMSWD fd pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pd pulls both PTAT stages' gates and vcm_ref to vss, so the followers are off
XMSW1 g1 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSW2 g2 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSWV vcm_ref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- NMOS cascode mirror of iref -----------------------------------------------
* iref is taken by a cascoded NMOS reference and mirrored: no self-biasing, so no
* start-up state. NMOS mirror unit: w=0.5u l=16u, one finger, 0.5 uA (strong
* inversion, 8 um^2 a finger for matching); cascode unit w=4u l=1u, 0.5 uA (weak
* inversion).
* The kit's lv NMOS at l=4u still gains ~25 %/V of drain voltage, and the outputs sit
* ~0.4 V above a plain diode; so every output is cascoded, and the reference's main
* device sees the same drain voltage as the outputs' (resistor-biased wide-swing form):
* cascode gates at iref = nb + 10 uA * RC, main gates at nb.
* The reference's gate voltage nb must hold both its cascode's and its main device's
* saturation voltages, which at ff, 85 C the kit's model puts at 0.13 V and 0.32 V. A
* main device in weak inversion (l=4u) left nb at 0.25 V and the cascode in triode, 2 %
* high at the outputs. So the main devices run in strong inversion (long and narrow,
* nb 0.47 V there) and the cascodes in weak inversion (wide).
* RC: about 1 kOhm rppd, sets the cascodes' Vds = Vgs(cascode) - 10 uA * RC. At fast_hot
* the reference cascode keeps 0.148 V against its vdss of 0.132 V, its main device 0.323 V
* against 0.322 V, and the outputs are 0.4 % high (`signoff sim signoff/bierot.toml
* bias_dc --corner fast_hot --samples 0`, schematic)
XRC iref nb vss rppd w=0.5u l=2u
* reference cascode, 10 uA: 20 units
XMC0 nb iref x0 vss sg13_lv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
* reference main device: 20 units = 10 uA (160 um^2 for matching)
XMN0 x0 nb vss vss sg13_lv_nmos w=10u l=16u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
* gm block reference: 20 units = 10 uA (1:1), cascoded; its output needs 0.31 V cold, 0.47 V hot
XMNG xg nb vss vss sg13_lv_nmos w=10u l=16u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
XMCG ib_gm iref xg vss sg13_lv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
* start-up of the gm block's line: ib_gm carries the gate of every PMOS mirror in the
* gm block, tens of pF, which 10 uA alone brought down from vdd in about 0.6 us after a
* supply ramp. While the line is high, MKS (a small copy of those mirrors) is off, MKN
* (one unit) holds kk low and MKK pulls the line down; once the mirrors conduct, MKS
* outdraws MKN, kk rises to vdd and MKK is off (notes/gm-trim-offset.md). In pd, MKP
* holds kk at vdd, so MKK cannot fight MSWG. In operation the branch draws 0.5 uA.
* A PMOS follower, not an NMOS pull-down: an NMOS from an inverted kk held the line at
* 0.32 V through the supply ramp at tt, and its 200 ns climb back from below moved a
* mismatch sample's output past the step deck's settling bound (notes/gm-startup-cold.md).
XMKS kk ib_gm vdd vdd sg13_lv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.68u pd=5.68u
XMKN kk nb vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKK vss kk ib_gm vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKP kk pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* follower reference: 20 units = exactly 10 uA (1:1), cascoded; the follower mirrors it 1:4
XMNF xf nb vss vss sg13_lv_nmos w=10u l=16u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
XMCF ib_fol iref xf vss sg13_lv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
* feed of the PMOS reference diode: 2 units = 1 uA, cascoded
XMNP xp nb vss vss sg13_lv_nmos w=1u l=16u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XMCP pg iref xp vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ---- PMOS mirror (gate line pg) -------------------------------------------------
* PMOS unit: w=2u l=4u, 1 uA
* PMOS reference diode, 1 uA (one unit)
XMP0 pg pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage-1 diode current, 1 uA; also the current in R0
XMP1 g1 pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage-2 diode current, 1 uA
XMP2 g2 pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- vcm_ref: constant part plus two PTAT stages -----------------------------
* vcm_ref must hold at least 0.12 V + 7.1 kT/q at every corner (design review DR1):
* vcm_ref = I0*R0 + UT*ln(N1) + UT*ln(N2), a constant part from a mirrored current in
* rppd (V0) and two stacked weak-inversion source-follower stages whose follower runs
* at about 1/16 of its diode's current density. It drives one gate.
* R0: V0 = 1 uA * 133 kOhm = 0.133 V at tt, rppd so that it follows the other rppd (+-10%).
* Sized for cold_fast_passives, where V0 is 10 % low: at 106 kOhm vcm_ref was 0.243 V
* there and left the transconductor's sinks 6.1 kT/q with n1 on vcm_ref
* (notes/gm-fold-cm-reference.md).
XR0 v0 vss vss rppd w=0.5u l=257u
* stage 1 diode: 1 uA in w/l=12 (2 fingers of 12 um), weak inversion (IC about 0.1)
XMD1 g1 g1 v0 vss sg13_lv_nmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* stage 1 follower: 0.5 uA in w/l=96 (16 of the same fingers): density 1/16 of the diode,
* so V1 - V0 = UT*ln(16) plus what the follower's drain (at vdd) adds through DIBL: ~90 mV
* at 27 C; l=2u keeps that part small
XMF1 fd g1 v1 vss sg13_lv_nmos w=192u l=2u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u
* V1 sink: follower 1 (0.5 uA) plus stage-2 diode (1 uA) = 3 units; not cascoded, as V1
* (0.17-0.23 V) leaves no room. Its drain sits below the main devices' (0.22-0.32 V), so it
* sinks 3-9 % under its ratio and follower 1 runs at 0.36-0.46 uA; R0 is trimmed for it
XMS1 v1 nb vss vss sg13_lv_nmos w=1.5u l=16u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
* stage 2: same pair, stacked on V1
XMD2 g2 g2 v1 vss sg13_lv_nmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XMF2 fd g2 vcm_ref vss sg13_lv_nmos w=192u l=2u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u
* vcm_ref sink: 0.5 uA, one unit
XMS2 vcm_ref nb vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* vcm_ref decoupling: the follower's ~50 kOhm output against 0.5 pF, pole ~6 MHz,
* holds the reference against the CMFB amplifier's gate kick; bottom plate on vss
XCV vcm_ref vss cap_cmim w=18.3u l=18.3u

* ---- estimated wire loads ---------------------------------------------------
XCW1 iref vss cparasitic c=3f
XCW2 pd vss cparasitic c=2f
XCW3 pdb vss cparasitic c=2f
XCW4 pg vss cparasitic c=2f
XCW5 g1 vss cparasitic c=2f
XCW6 g2 vss cparasitic c=2f
XCW7 v0 vss cparasitic c=2f
XCW8 v1 vss cparasitic c=2f
XCW9 vcm_ref vss cparasitic c=3f
XCW10 ib_gm vss cparasitic c=3f
XCW11 ib_fol vss cparasitic c=3f
XCW12 nb vss cparasitic c=3f
XCW13 x0 vss cparasitic c=2f
XCW14 xg vss cparasitic c=2f
XCW15 xf vss cparasitic c=2f
XCW16 xp vss cparasitic c=2f
XCW17 fd vss cparasitic c=2f
XCW18 kk vss cparasitic c=2f
.ends bierot_bias
