* bierot: the whole filter, one of I or Q

.include bias.spice
.include gm.spice
.include phases.spice
.include core.spice
.include follower.spice
* the sequencer, synthesised by make from rtl/seq.sv (never committed)
.include ../build/seq.spice

.subckt bierot vdd vss inp inn clk rst_n pd iref outp outn
XBIAS vdd vss iref pd ib_gm ib_fol vcm_ref bierot_bias
* the CMFB amplifier's output (cmo) drives the trim pair's gates (cmi): one net here
XGM vdd vss inp inn ib_gm vcm_ref n1p n1n cmfb cmfb gkp gkn gkp gkn bierot_gm
XSEQ vdd vss clk rst_n pd s0 s1 s2 s3 s4 s5 en seq
XPH vdd vss s0 s1 s2 s3 s4 s5 en p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 bierot_phases
XCORE vdd vss p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n1p n1n n3p n3n bierot_core
XFOL vdd vss n3p n3n ib_fol outp outn bierot_follower
* estimated wire loads of the nets between blocks
XCW_IBG ib_gm vss cparasitic c=5f
XCW_IBF ib_fol vss cparasitic c=5f
XCW_VCM vcm_ref vss cparasitic c=5f
XCW_CMFB cmfb vss cparasitic c=3f
XCW_S0 s0 vss cparasitic c=3f
XCW_S1 s1 vss cparasitic c=3f
XCW_S2 s2 vss cparasitic c=3f
XCW_S3 s3 vss cparasitic c=3f
XCW_S4 s4 vss cparasitic c=3f
XCW_S5 s5 vss cparasitic c=3f
XCW_EN en vss cparasitic c=5f
.ends bierot
