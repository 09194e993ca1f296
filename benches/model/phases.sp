* model phases: the switches' open gap at each phase boundary

* phase drivers into the core
* The one-hot states come from bench sources with 50 ps edges, as the kit's
* flip-flops give.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vs0 s0 0 PULSE(0 {vdd} 0n 50p 50p 6.2n 37.5n)
Vs1 s1 0 PULSE(0 {vdd} 6.25n 50p 50p 6.2n 37.5n)
Vs2 s2 0 PULSE(0 {vdd} 12.5n 50p 50p 6.2n 37.5n)
Vs3 s3 0 PULSE(0 {vdd} 18.75n 50p 50p 6.2n 37.5n)
Vs4 s4 0 PULSE(0 {vdd} 25n 50p 50p 6.2n 37.5n)
Vs5 s5 0 PULSE(0 {vdd} 31.25n 50p 50p 6.2n 37.5n)
Xph vdd 0 s0 s1 s2 s3 s4 s5 en p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 bierot_phases
Xcore vdd 0 p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n1p n1n n3p n3n bierot_core
Vcm cm 0 {vcm}
R1p n1p cm 1g
R1n n1n cm 1g
R3p n3p cm 1g
R3n n3n cm 1g

.control
set num_threads=1
tran 0.02n 80n

* measure each gap at half supply
let vh = v(vdd)[10]/2
meas tran f0 when v(p0)=vh fall=2
meas tran r1 when v(p1)=vh rise=2
meas tran f1 when v(p1)=vh fall=2
meas tran r2 when v(p2)=vh rise=2
meas tran f2 when v(p2)=vh fall=1
meas tran r3 when v(p3)=vh rise=1
meas tran f3 when v(p3)=vh fall=1
meas tran r4 when v(p4)=vh rise=1
meas tran f4 when v(p4)=vh fall=1
meas tran r5 when v(p5)=vh rise=1
meas tran f5 when v(p5)=vh fall=1
meas tran r0 when v(p0)=vh rise=2
let gap_s = ((r1 - f0) + (r2 - f1) + (r3 - f2) + (r4 - f3) + (r5 - f4) + (r0 - f5))/6
echo "gap_s = $&gap_s"
.endc
.end
