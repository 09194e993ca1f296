* bierot_core: charge-rotation switches and capacitors

.subckt bierot_core vdd vss p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n1p n1n n3p n3n
* The capacitor that leaves n3p arrives at n1n, and n3n's at n1p: this
* cross-connection is the loop's inversion.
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
* rotating capacitors: 2 units each, 180 fF; switches and wiring add ~35 fF (extracted)
* Every capacitor is whole units of one 7.7 um square cap_cmim (about 90 fF), as
* layout/core.py draws them, with its bottom plate on vss. The counts set the
* ratios and so the corner.
XCR0_0 r0 vss cap_cmim w=7.7u l=7.7u
XCR0_1 r0 vss cap_cmim w=7.7u l=7.7u
XCR1_0 r1 vss cap_cmim w=7.7u l=7.7u
XCR1_1 r1 vss cap_cmim w=7.7u l=7.7u
XCR2_0 r2 vss cap_cmim w=7.7u l=7.7u
XCR2_1 r2 vss cap_cmim w=7.7u l=7.7u
XCR3_0 r3 vss cap_cmim w=7.7u l=7.7u
XCR3_1 r3 vss cap_cmim w=7.7u l=7.7u
XCR4_0 r4 vss cap_cmim w=7.7u l=7.7u
XCR4_1 r4 vss cap_cmim w=7.7u l=7.7u
XCR5_0 r5 vss cap_cmim w=7.7u l=7.7u
XCR5_1 r5 vss cap_cmim w=7.7u l=7.7u
* C1: 24 units a side
* The transconductor's output conductance is only ~7 uS a side, so the complex pair's
* damping comes from the ratios: one unit more on C2 or C3 raises the peaking to about
* 0.28 dB, one fewer costs about 1.1 dB of 30 MHz rejection (notes/core-ratios-extracted.md).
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
XC1P_15 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_16 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_17 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_18 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_19 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_20 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_21 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_22 n1p vss cap_cmim w=7.7u l=7.7u
XC1P_23 n1p vss cap_cmim w=7.7u l=7.7u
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
XC1N_15 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_16 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_17 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_18 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_19 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_20 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_21 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_22 n1n vss cap_cmim w=7.7u l=7.7u
XC1N_23 n1n vss cap_cmim w=7.7u l=7.7u
* C2: 5 units a side
XC2P_0 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_1 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_2 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_3 n2p vss cap_cmim w=7.7u l=7.7u
XC2P_4 n2p vss cap_cmim w=7.7u l=7.7u
XC2N_0 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_1 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_2 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_3 n2n vss cap_cmim w=7.7u l=7.7u
XC2N_4 n2n vss cap_cmim w=7.7u l=7.7u
* C3: 5 units a side; the follower rides on n3
XC3P_0 n3p vss cap_cmim w=7.7u l=7.7u
XC3P_1 n3p vss cap_cmim w=7.7u l=7.7u
XC3P_2 n3p vss cap_cmim w=7.7u l=7.7u
XC3P_3 n3p vss cap_cmim w=7.7u l=7.7u
XC3P_4 n3p vss cap_cmim w=7.7u l=7.7u
XC3N_0 n3n vss cap_cmim w=7.7u l=7.7u
XC3N_1 n3n vss cap_cmim w=7.7u l=7.7u
XC3N_2 n3n vss cap_cmim w=7.7u l=7.7u
XC3N_3 n3n vss cap_cmim w=7.7u l=7.7u
XC3N_4 n3n vss cap_cmim w=7.7u l=7.7u
.ends bierot_core

* One transmission gate: rotating capacitor plate a, filter node b.
.subckt bierot_tg a b g gb vdd vss
* NMOS 3 um: Ron 1.67 kOhm at 0.38 V at ss, -40 C, 1.08 V (tg_ron), under the 2 kOhm that settles a phase
XMN a g b vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* PMOS: minimum useful width, off at these voltages; balances part of the NMOS gate feedthrough,
* with its well on vdd
XMP a gb b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends bierot_tg
