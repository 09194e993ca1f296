* model ron: one core switch's resistance over every node voltage

* phase 0 closed, so r0 sits on n1p
Vdd vdd 0 {vdd}
Vp0 p0 0 {vdd}
Vpb0 pb0 0 0
Vp p 0 0
Vpb pb 0 {vdd}
Xcore vdd 0 p0 p p p p p pb0 pb pb pb pb pb n1p n1n n3p n3n bierot_core

* node swept from a junction drop under vss to one over vdd, about vcm
Vdev dev 0 0
Vdrop drop 0 1m
Bnode node 0 v = {vcm} + v(dev)
Bcap cap 0 v = {vcm} + v(dev) - v(drop)
Vnode node n1p 0
Vcap cap xcore.r0 0
Rn1n n1n 0 1g
Rn3p n3p 0 1g
Rn3n n3n 0 1g
.csparam lowest={lowest}
.csparam highest={highest}

.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drop 1 mV across the switch, then none
* Off the rails the node's own junctions carry current as well; they see the same
* voltage in both sweeps, so the difference is the switch's alone.
dc Vdev $&lowest $&highest 0.01
wrdata ron.dat v(dev) i(Vnode)
alter Vdrop dc = 0
dc Vdev $&lowest $&highest 0.01
wrdata ron0.dat v(dev) i(Vnode)
.endc
.end
