* core: the switch-and-capacitor core alone, its f-3dB and effective capacitances
.include ../circuits/core.spice
.include ../circuits/follower.spice

* transconductor stand-in: a Norton source per side
* Each n1 node is driven from a bench source through 1/gout and loaded by cout, the
* transconductor's output conductance and capacitance per side at tt (gout_us = 6.49
* and cout_ff = 189 from benches/blocks/gm_dr1.sp, schematic).
.param gout=6.49u cout=189f vcm=0.32 vstep=0.1
VDD vdd 0 {vdd}
VINP inp 0 PWL(0 {vcm} 300n {vcm} 300.1n {vcm+vstep/2})
VINN inn 0 PWL(0 {vcm} 300n {vcm} 300.1n {vcm-vstep/2})
RGP inp n1p {1/gout}
RGN inn n1n {1/gout}
CGP n1p 0 {cout}
CGN n1n 0 {cout}

* phases: 160 MHz, one-hot in order, 0.4 ns apart, 100 ps edges, through 100 ohm
VP0 p0s 0 PULSE(0 {vdd} 0.2n   100p 100p 5.65n 37.5n)
VP1 p1s 0 PULSE(0 {vdd} 6.45n  100p 100p 5.65n 37.5n)
VP2 p2s 0 PULSE(0 {vdd} 12.7n  100p 100p 5.65n 37.5n)
VP3 p3s 0 PULSE(0 {vdd} 18.95n 100p 100p 5.65n 37.5n)
VP4 p4s 0 PULSE(0 {vdd} 25.2n  100p 100p 5.65n 37.5n)
VP5 p5s 0 PULSE(0 {vdd} 31.45n 100p 100p 5.65n 37.5n)
VB0 pb0s 0 PULSE({vdd} 0 0.2n   100p 100p 5.65n 37.5n)
VB1 pb1s 0 PULSE({vdd} 0 6.45n  100p 100p 5.65n 37.5n)
VB2 pb2s 0 PULSE({vdd} 0 12.7n  100p 100p 5.65n 37.5n)
VB3 pb3s 0 PULSE({vdd} 0 18.95n 100p 100p 5.65n 37.5n)
VB4 pb4s 0 PULSE({vdd} 0 25.2n  100p 100p 5.65n 37.5n)
VB5 pb5s 0 PULSE({vdd} 0 31.45n 100p 100p 5.65n 37.5n)
RP0 p0s p0 100
RP1 p1s p1 100
RP2 p2s p2 100
RP3 p3s p3 100
RP4 p4s p4 100
RP5 p5s p5 100
RB0 pb0s pb0 100
RB1 pb1s pb1 100
RB2 pb2s pb2 100
RB3 pb3s pb3 100
RB4 pb4s pb4 100
RB5 pb5s pb5 100

XDUT vdd 0 p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n1p n1n n3p n3n bierot_core

* next stage: the follower, biased by a bench sink, into the sampler's 1 pF
IBF ibf 0 10u
XFOL vdd 0 n3p n3n ibf outp outn bierot_follower
XCLP outp 0 cap_cmim w=25.8u l=25.8u
XCLN outn 0 cap_cmim w=25.8u l=25.8u

* test currents into every node, for the held-switch capacitances
* Differential: +1 A into each p node and -1 A into each n node, so that a
* capacitance between the two sides counts twice, as it does for the signal.
* The inner nodes are reached by their names inside the core. Each carries
* 10 GOhm to vcm, so that no node floats at DC with every switch open.
VBIAS vb 0 {vcm}
I1P 0 n1p dc 0 ac 1
I1N 0 n1n dc 0 ac 1 180
I2P 0 xdut.n2p dc 0 ac 1
I2N 0 xdut.n2n dc 0 ac 1 180
I3P 0 n3p dc 0 ac 1
I3N 0 n3n dc 0 ac 1 180
IR0 0 xdut.r0 dc 0 ac 1
IR1 0 xdut.r1 dc 0 ac 1
IR2 0 xdut.r2 dc 0 ac 1
IR3 0 xdut.r3 dc 0 ac 1
IR4 0 xdut.r4 dc 0 ac 1
IR5 0 xdut.r5 dc 0 ac 1
RL2P xdut.n2p vb 10g
RL2N xdut.n2n vb 10g
RL3P n3p vb 10g
RL3N n3n vb 10g
RLR0 xdut.r0 vb 10g
RLR1 xdut.r1 vb 10g
RLR2 xdut.r2 vb 10g
RLR3 xdut.r3 vb 10g
RLR4 xdut.r4 vb 10g
RLR5 xdut.r5 vb 10g

.control
set num_threads=1

* effective capacitances, every switch open (the phases' DC levels)
* Every node gets its 1 A at once. A history capacitor is a side's share of the
* differential admittance, C = Im(2/(vp - vn))/w, and a rotating one Im(1/v)/w:
* the bench's resistors add only a real part, and the open switches couple the
* nodes by well under 1 fF.
op
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c1_ff = 1e15*imag(2/(v(n1p) - v(n1n)))/w
let c2_ff = 1e15*imag(2/(v(xdut.n2p) - v(xdut.n2n)))/w
let c3_ff = 1e15*imag(2/(v(n3p) - v(n3n)))/w
let cr0 = 1e15*imag(1/v(xdut.r0))/w
let cr1 = 1e15*imag(1/v(xdut.r1))/w
let cr2 = 1e15*imag(1/v(xdut.r2))/w
let cr3 = 1e15*imag(1/v(xdut.r3))/w
let cr4 = 1e15*imag(1/v(xdut.r4))/w
let cr5 = 1e15*imag(1/v(xdut.r5))/w
let cr_min_ff = min(min(min(cr0, cr1), min(cr2, cr3)), min(cr4, cr5))
let cr_max_ff = max(max(max(cr0, cr1), max(cr2, cr3)), max(cr4, cr5))
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "c3_ff = $&c3_ff"
echo "cr_min_ff = $&cr_min_ff"
echo "cr_max_ff = $&cr_max_ff"

* step response with the phases running
save v(inp) v(inn) v(outp) v(outn)
tran 0.25n 0.9u
set wr_singlescale
set wr_vecnames
wrdata core.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
