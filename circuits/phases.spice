* bierot_phases: non-overlapping switch phases

* Phase k is a cross-coupled NOR, p_k = NOR(NAND(s_k, en), p_(k-1), p_(k+1)),
* buffered, so p_k rises only after its neighbours' lines have fallen: two
* consecutive phases never overlap, which would short two filter nodes through
* one rotating capacitor. en low opens every switch.

.subckt bierot_phases vdd vss s0 s1 s2 s3 s4 s5 en p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5
* phase 0: closes once phases 5 and 1 are open
XNA0 s0 en a0 vdd vss bierot_nand2
XNO0 a0 p5 p1 x0 vdd vss bierot_nor3
XIB0 x0 pb0 vdd vss bierot_inv_pb
XIP0 pb0 p0 vdd vss bierot_inv_p
* phase 1: closes once phases 0 and 2 are open
XNA1 s1 en a1 vdd vss bierot_nand2
XNO1 a1 p0 p2 x1 vdd vss bierot_nor3
XIB1 x1 pb1 vdd vss bierot_inv_pb
XIP1 pb1 p1 vdd vss bierot_inv_p
* phase 2: closes once phases 1 and 3 are open
XNA2 s2 en a2 vdd vss bierot_nand2
XNO2 a2 p1 p3 x2 vdd vss bierot_nor3
XIB2 x2 pb2 vdd vss bierot_inv_pb
XIP2 pb2 p2 vdd vss bierot_inv_p
* phase 3: closes once phases 2 and 4 are open
XNA3 s3 en a3 vdd vss bierot_nand2
XNO3 a3 p2 p4 x3 vdd vss bierot_nor3
XIB3 x3 pb3 vdd vss bierot_inv_pb
XIP3 pb3 p3 vdd vss bierot_inv_p
* phase 4: closes once phases 3 and 5 are open
XNA4 s4 en a4 vdd vss bierot_nand2
XNO4 a4 p3 p5 x4 vdd vss bierot_nor3
XIB4 x4 pb4 vdd vss bierot_inv_pb
XIP4 pb4 p4 vdd vss bierot_inv_p
* phase 5: closes once phases 4 and 0 are open
XNA5 s5 en a5 vdd vss bierot_nand2
XNO5 a5 p4 p0 x5 vdd vss bierot_nor3
XIB5 x5 pb5 vdd vss bierot_inv_pb
XIP5 pb5 p5 vdd vss bierot_inv_p
XCWA0 a0 vss cparasitic c=1f
XCWX0 x0 vss cparasitic c=1f
XCWP0 p0 vss cparasitic c=10f
XCWB0 pb0 vss cparasitic c=10f
XCWA1 a1 vss cparasitic c=1f
XCWX1 x1 vss cparasitic c=1f
XCWP1 p1 vss cparasitic c=10f
XCWB1 pb1 vss cparasitic c=10f
XCWA2 a2 vss cparasitic c=1f
XCWX2 x2 vss cparasitic c=1f
XCWP2 p2 vss cparasitic c=10f
XCWB2 pb2 vss cparasitic c=10f
XCWA3 a3 vss cparasitic c=1f
XCWX3 x3 vss cparasitic c=1f
XCWP3 p3 vss cparasitic c=10f
XCWB3 pb3 vss cparasitic c=10f
XCWA4 a4 vss cparasitic c=1f
XCWX4 x4 vss cparasitic c=1f
XCWP4 p4 vss cparasitic c=10f
XCWB4 pb4 vss cparasitic c=10f
XCWA5 a5 vss cparasitic c=1f
XCWX5 x5 vss cparasitic c=1f
XCWP5 p5 vss cparasitic c=10f
XCWB5 pb5 vss cparasitic c=10f
.ends bierot_phases

* a = NAND(s, en): small, it drives one NOR input.
.subckt bierot_nand2 a b y vdd vss
* series NMOS 0.6 um each: a falling edge of about 60 ps into 3 fF
XMN1 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* parallel PMOS 0.6 um: about half the NMOS drive per um, one on at a time
XMP1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCW1 n1 vss cparasitic c=0.5f
.ends bierot_nand2

* y = NOR(a, b, c): its slow rise (three PMOS in series) is most of the non-overlap.
.subckt bierot_nor3 a b c y vdd vss
* parallel NMOS 0.5 um: a fast fall, so a phase opens promptly on its state's end
XMN1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* series PMOS 2 um each: their rise is most of the non-overlap, 0.30 ns at tt and 0.20-0.48 ns
* over the corners and crossings with the drawn core's gate lines (phases_tran)
XMP1 n1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 n2 b n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 y c n2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW1 n1 vss cparasitic c=0.5f
XCW2 n2 vss cparasitic c=0.5f
.ends bierot_nor3

* pb driver: drives six 0.3 um PMOS gates, the p driver and ~33 fF of wiring.
.subckt bierot_inv_pb a y vdd vss
* NMOS 2 um, PMOS 4 um: balanced rise and fall
XMN1 y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bierot_inv_pb

* p driver: drives six 3 um NMOS switch gates and ~31 fF of wiring, the core's 21 fF extracted.
.subckt bierot_inv_p a y vdd vss
* NMOS 4 um, PMOS 8 um, two fingers each: doubled once the drawn core's lines were known
XMN1 y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.88p ad=1.36p ps=6.88u pd=9.36u
XMP1 y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.76p ad=2.72p ps=10.88u pd=13.36u
.ends bierot_inv_p
