* bierot_follower: a PMOS source follower per side, bulk tied to source, that
* buffers n3p/n3n into the ADC's 1 pF sampler.
*
* ib sinks 10 uA (from bierot_bias) out of the diode MD; each side mirrors it
* 1:4, so 2 x 40 uA flow in operation (budget 2 x 50 uA). With the n-well on
* the source there is no body effect: the gain is close to 1 and the shift does
* not move with the signal. Headroom (second review of the plan): at ss, -40 C,
* 1.08 V the nodes reach vcm_ref + 0.12 = 0.38 V; the follower shifts by
* 0.48-0.50 V there (benches/blocks/follower_dc.sp), which leaves the current
* source 0.20 V, within the 0.70 V that vdd - 0.38 V allows.

.subckt bierot_follower vdd vss n3p n3n ib outp outn
* reference diode: 5 um / 1 um, long for matching and output resistance
XMD ib ib vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* current sources: four times the diode (4 x 5 um / 1 um as 4 fingers), 40 uA, Vsd,sat about 0.12 V
XMCP outp ib vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=3.74p ad=3.8p ps=24.2u pd=22.3u
XMCN outn ib vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=3.74p ad=3.8p ps=24.2u pd=22.3u
* followers: 60 um / 0.3 um (6 fingers) runs 40 uA near weak inversion, so the
* shift stays <= 0.50 V at ss, -40 C; 18 um^2 of gate keeps its mismatch, divided
* by the filter's gain of 2, near 0.5 mV; its gate load on n3 is bootstrapped
XMFP vss n3p outp outp sg13_lv_pmos w=60u l=0.3u ng=6 as=7.14p ad=6.84p ps=80.4u pd=67.2u
XMFN vss n3n outn outn sg13_lv_pmos w=60u l=0.3u ng=6 as=7.14p ad=6.84p ps=80.4u pd=67.2u
* estimated wire loads
XCW_IB ib vss cparasitic c=3f
XCW_OP outp vss cparasitic c=10f
XCW_ON outn vss cparasitic c=10f
.ends bierot_follower
