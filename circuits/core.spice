* bierot_core: the charge-rotation switch-and-capacitor core (one per I or Q).
*
* Six filter nodes, in rotation order: n1p n2p n3p n1n n2n n3n, each with a
* history capacitor to vss (C1 at n1, C2 at n2, C3 at n3). Six rotating
* capacitors r0..r5; in phase k (k = 0..5, one 6.25 ns period of the 160 MHz
* clock each) capacitor rc sits at position (k + c) mod 6 of that list, so the
* switch between rc and position j is closed by phase (j - c) mod 6. Every node
* receives a fresh capacitor every period, and the capacitor that leaves n3p
* arrives at n1n (and n3n's at n1p): the cross-connection is the inversion.
* The magnitude response does not depend on which node holds which capacitor.
*
* Values: fr = 160 MHz, Cr = 200 fF, Req = 1/(fr Cr) = 31.25 kOhm. The design
* point (architecture, frequency plan) is C1 = 2.35 pF, C2 = 0.55 pF,
* C3 = 0.45 pF, Cr = 200 fF, each counted with what rides on its node (C1 here
* 2.7 pF, for the loss on n1: see C1 below); the
* drawn values below are those less the estimated parasitics (design review
* DR3: re-centre by ratio, never by scaling all capacitors together):
*   on each rotating capacitor: 6 switch junctions (about 2.5 fF each on the
*     capacitor side, NMOS 3 um + PMOS 0.3 um) and its wiring, about 20 fF;
*   on n1: 6 switch junctions, the transconductor's sink and pair drains and
*     its CMFB sense resistors (estimated 0.3 pF), wiring;
*   on n2: 6 switch junctions (15 fF) and wiring (5 fF);
*   on n3: 6 switch junctions, the follower's gate (about 35 fF effective),
*     wiring.
* cap_cmim: 1.5 fF/um^2 plus 40 aF/um of perimeter; top plate (PLUS) on the
* switch side, bottom plate (MINUS) on vss, the quiet side.
*
* Switches (bierot_tg): NMOS 3 um / 0.13 um conducts: Ron 1.7 kOhm at the
* node range's top (0.38 V) at ss, -40 C, 1.08 V (benches/blocks/tg_ron.sp),
* within the 2 kOhm budget, so Ron x (Cr series C2) < 0.4 ns settles in a
* 6 ns phase. The PMOS halves never conduct at these node voltages (design
* review DR5); they are minimum width, kept for feedthrough balance, their
* n-wells on vdd (hence the vdd port).

.subckt bierot_core vdd vss p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n1p n1n n3p n3n
* r0: position (k + 0) mod 6 in phase k
XT00 r0 n1p p0 pb0 vdd vss bierot_tg
XT01 r0 n2p p1 pb1 vdd vss bierot_tg
XT02 r0 n3p p2 pb2 vdd vss bierot_tg
XT03 r0 n1n p3 pb3 vdd vss bierot_tg
XT04 r0 n2n p4 pb4 vdd vss bierot_tg
XT05 r0 n3n p5 pb5 vdd vss bierot_tg
* r1: position (k + 1) mod 6 in phase k
XT10 r1 n1p p5 pb5 vdd vss bierot_tg
XT11 r1 n2p p0 pb0 vdd vss bierot_tg
XT12 r1 n3p p1 pb1 vdd vss bierot_tg
XT13 r1 n1n p2 pb2 vdd vss bierot_tg
XT14 r1 n2n p3 pb3 vdd vss bierot_tg
XT15 r1 n3n p4 pb4 vdd vss bierot_tg
* r2: position (k + 2) mod 6 in phase k
XT20 r2 n1p p4 pb4 vdd vss bierot_tg
XT21 r2 n2p p5 pb5 vdd vss bierot_tg
XT22 r2 n3p p0 pb0 vdd vss bierot_tg
XT23 r2 n1n p1 pb1 vdd vss bierot_tg
XT24 r2 n2n p2 pb2 vdd vss bierot_tg
XT25 r2 n3n p3 pb3 vdd vss bierot_tg
* r3: position (k + 3) mod 6 in phase k
XT30 r3 n1p p3 pb3 vdd vss bierot_tg
XT31 r3 n2p p4 pb4 vdd vss bierot_tg
XT32 r3 n3p p5 pb5 vdd vss bierot_tg
XT33 r3 n1n p0 pb0 vdd vss bierot_tg
XT34 r3 n2n p1 pb1 vdd vss bierot_tg
XT35 r3 n3n p2 pb2 vdd vss bierot_tg
* r4: position (k + 4) mod 6 in phase k
XT40 r4 n1p p2 pb2 vdd vss bierot_tg
XT41 r4 n2p p3 pb3 vdd vss bierot_tg
XT42 r4 n3p p4 pb4 vdd vss bierot_tg
XT43 r4 n1n p5 pb5 vdd vss bierot_tg
XT44 r4 n2n p0 pb0 vdd vss bierot_tg
XT45 r4 n3n p1 pb1 vdd vss bierot_tg
* r5: position (k + 5) mod 6 in phase k
XT50 r5 n1p p1 pb1 vdd vss bierot_tg
XT51 r5 n2p p2 pb2 vdd vss bierot_tg
XT52 r5 n3p p3 pb3 vdd vss bierot_tg
XT53 r5 n1n p4 pb4 vdd vss bierot_tg
XT54 r5 n2n p5 pb5 vdd vss bierot_tg
XT55 r5 n3n p0 pb0 vdd vss bierot_tg
* Capacitors: every one is a whole number of the same unit (cap_cmim 7.7 um square,
* ~90 fF), as drawn in layout/core.py; counts set the ratios C1:C2:C3:Cr.
* r0: 2 units, 180 fF drawn, ~20 fF more rides on it (DR3)
XCR0_0 r0 vss cap_cmim w=7.7u l=7.7u
XCR0_1 r0 vss cap_cmim w=7.7u l=7.7u
* r1
XCR1_0 r1 vss cap_cmim w=7.7u l=7.7u
XCR1_1 r1 vss cap_cmim w=7.7u l=7.7u
* r2
XCR2_0 r2 vss cap_cmim w=7.7u l=7.7u
XCR2_1 r2 vss cap_cmim w=7.7u l=7.7u
* r3
XCR3_0 r3 vss cap_cmim w=7.7u l=7.7u
XCR3_1 r3 vss cap_cmim w=7.7u l=7.7u
* r4
XCR4_0 r4 vss cap_cmim w=7.7u l=7.7u
XCR4_1 r4 vss cap_cmim w=7.7u l=7.7u
* r5
XCR5_0 r5 vss cap_cmim w=7.7u l=7.7u
XCR5_1 r5 vss cap_cmim w=7.7u l=7.7u
* C1p: 15 units, 1.35 pF drawn, ~0.35 pF more on n1 (gm drains, sense, switches)
XC1P_0 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_1 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_2 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_3 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_4 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_5 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_6 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_7 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_8 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_9 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_10 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_11 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_12 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_13 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_14 n1p vss cap_cmim w=7.7u l=7.7u
* C1n
XC1N_0 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_1 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_2 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_3 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_4 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_5 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_6 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_7 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_8 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_9 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_10 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_11 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_12 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_13 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_14 n1n vss cap_cmim w=7.7u l=7.7u
* C2p: 9 units, 0.81 pF drawn
XC2P_0 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_1 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_2 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_3 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_4 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_5 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_6 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_7 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_8 n2p vss cap_cmim w=7.7u l=7.7u
* C2n
XC2N_0 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_1 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_2 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_3 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_4 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_5 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_6 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_7 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_8 n2n vss cap_cmim w=7.7u l=7.7u
* C3p: 8 units, 0.72 pF drawn, the follower's gate rides on n3
XC3P_0 n3p vss cap_cmim w=7.7u l=7.7u
XC3P_1 n3p vss cap_cmim w=7.7u l=7.7u
XC3P_2 n3p vss cap_cmim w=7.7u l=7.7u
XC3P_3 n3p vss cap_cmim w=7.7u l=7.7u
XC3P_4 n3p vss cap_cmim w=7.7u l=7.7u
XC3P_5 n3p vss cap_cmim w=7.7u l=7.7u
XC3P_6 n3p vss cap_cmim w=7.7u l=7.7u
XC3P_7 n3p vss cap_cmim w=7.7u l=7.7u
* C3n
XC3N_0 n3n vss cap_cmim w=7.7u l=7.7u
XC3N_1 n3n vss cap_cmim w=7.7u l=7.7u
XC3N_2 n3n vss cap_cmim w=7.7u l=7.7u
XC3N_3 n3n vss cap_cmim w=7.7u l=7.7u
XC3N_4 n3n vss cap_cmim w=7.7u l=7.7u
XC3N_5 n3n vss cap_cmim w=7.7u l=7.7u
XC3N_6 n3n vss cap_cmim w=7.7u l=7.7u
XC3N_7 n3n vss cap_cmim w=7.7u l=7.7u
.ends bierot_core

* One transmission gate: rotating capacitor plate a, filter node b.
.subckt bierot_tg a b g gb vdd vss
* NMOS conducts over the whole node range (0.1-0.45 V): 3 um for Ron <= 2 kOhm at ss, -40 C
XMN a g b vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* PMOS: minimum useful width, off at these voltages; balances part of the NMOS gate feedthrough
XMP a gb b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends bierot_tg
