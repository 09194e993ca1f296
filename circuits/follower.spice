* bierot_follower: PMOS source follower per side

.subckt bierot_follower vdd vss n3p n3n ib outp outn
* reference diode: 8 fingers of 5 um / 2 um, a quarter of each current source
* ib sinks 10 uA (from bierot_bias) out of it, and each side mirrors it 1:4,
* so 2 x 40 uA flow (budget 2 x 50 uA)
XMD ib ib vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43.0u
* current sources: 32 fingers of 5 um / 2 um, 40 uA each. This PMOS reaches its
* saturated current slowly, so the source is wide and long to bring its knee
* down to 0.15-0.16 V at every corner; at 20 um / 1 um it was 0.21 V at ss, -40 C.
* With n3 at 0.38 V at ss, -40 C, 1.08 V the follower shifts 0.465 V and leaves
* the source 0.235 V, 0.084 V past its knee of 0.151 V (`signoff sim
* signoff/bierot.toml follower_dc --corner slow_cold --samples 0`, schematic)
XMCP outp ib vdd vdd sg13_lv_pmos w=160u l=2u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XMCN outn ib vdd vdd sg13_lv_pmos w=160u l=2u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
* followers: 12 fingers of 10 um / 0.3 um, 40 uA near weak inversion; the width
* takes 25 mV off the shift at ss, -40 C. The n-well is on the source, so there
* is no body effect and the shift does not move with the signal. Drains (vss)
* on the inner strips, as their junction to the well loads outp
XMFP vss n3p outp outp sg13_lv_pmos w=120u l=0.3u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
XMFN vss n3n outn outn sg13_lv_pmos w=120u l=0.3u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
* estimated wire loads
XCW_IB ib vss cparasitic c=3f
XCW_OP outp vss cparasitic c=10f
XCW_ON outn vss cparasitic c=10f
.ends bierot_follower
