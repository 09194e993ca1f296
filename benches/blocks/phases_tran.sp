* phases_tran: the non-overlap of consecutive switch phases, and the
* phase drivers' supply current, with the core as their load. The sequencer's
* one-hot states are ideal sources here (50 ps edges, as the kit's flops give
* into 3 fF); the whole filter's decks use the synthesised sequencer.
* Non-overlap: p_k falling through vdd/2 to p_(k+1) rising through vdd/2;
* budget 0.15-0.5 ns over corners.
.include ../../circuits/phases.spice
.include ../../circuits/core.spice
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VS0 s0 0 PULSE(0 {vdd} 0n 50p 50p 6.2n 37.5n)
VS1 s1 0 PULSE(0 {vdd} 6.25n 50p 50p 6.2n 37.5n)
VS2 s2 0 PULSE(0 {vdd} 12.5n 50p 50p 6.2n 37.5n)
VS3 s3 0 PULSE(0 {vdd} 18.75n 50p 50p 6.2n 37.5n)
VS4 s4 0 PULSE(0 {vdd} 25n 50p 50p 6.2n 37.5n)
VS5 s5 0 PULSE(0 {vdd} 31.25n 50p 50p 6.2n 37.5n)
XPH vdd 0 s0 s1 s2 s3 s4 s5 en p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 bierot_phases
XCORE vdd 0 p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n1p n1n n3p n3n bierot_core
* the filter nodes held near their common mode through 1 GOhm (DC path only)
VCM cm 0 0.3
R1P n1p cm 1g
R1N n1n cm 1g
R3P n3p cm 1g
R3N n3n cm 1g
.control
set num_threads=1
tran 0.02n 80n
let vh = v(vdd)[10]/2
meas tran f0 when v(p0)=vh fall=2
meas tran r1 when v(p1)=vh rise=2
meas tran f3 when v(p3)=vh fall=2
meas tran r4 when v(p4)=vh rise=2
meas tran f5 when v(p5)=vh fall=1
meas tran r0 when v(p0)=vh rise=2
let nonoverlap_01_ns = (r1 - f0)*1e9
let nonoverlap_34_ns = (r4 - f3)*1e9
let nonoverlap_50_ns = (r0 - f5)*1e9
echo "nonoverlap_01_ns = $&nonoverlap_01_ns"
echo "nonoverlap_34_ns = $&nonoverlap_34_ns"
echo "nonoverlap_50_ns = $&nonoverlap_50_ns"
meas tran idd_avg avg i(vdd) from=37.5n to=75n
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
