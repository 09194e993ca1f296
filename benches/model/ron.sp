* model ron: one core switch's resistance over the node range

* phase 0 closed, so r0 sits on n1p
Vdd vdd 0 {vdd}
Vp0 p0 0 {vdd}
Vpb0 pb0 0 0
Vp p 0 0
Vpb pb 0 {vdd}
Xcore vdd 0 p0 p p p p p pb0 pb pb pb pb pb n1p n1n n3p n3n bierot_core
* drop 1 mV from n1p to r0 at each node voltage
Vdev dev 0 0
Bnode node 0 v = {vcm} + v(dev)
Bcap cap 0 v = {vcm} + v(dev) - 1m
Vnode node n1p 0
Vcap cap xcore.r0 0
Rn1n n1n 0 1g
Rn3p n3p 0 1g
Rn3n n3n 0 1g

.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vdev -0.3 0.3 0.02
wrdata ron.dat v(dev) i(Vnode)
.endc
.end
