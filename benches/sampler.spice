* adc_sampler: the ADC's bootstrapped input switch and hold capacitor

.subckt adc_sampler in held trk trkb vdd vss

* switch: the outputs sit at 0.6 to 0.85 V at ss, -40 C and 1.08 V, where an
* NMOS and a PMOS threshold add up to more than the supply and a transmission
* gate barely conducts, so one NMOS tracks with its gate lifted to in + vdd.
* At 3 um its Ron is 0.30 to 0.80 kOhm from 0.45 V to 0.9 V at every corner
* (`signoff sim signoff/bierot.toml sampler --samples 0`, schematic). A wider
* switch and bootstrap capacitor lower Ron further but draw more charge from
* the follower at each track start (out_kick_mv on the same bench).
XMS in gate held vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bootstrap capacitor: 0.12 pF, several times the gate node's load, which
* shares its charge
XCB top bot cap_cmim w=9u l=9u

* hold: the capacitor charges to vdd and the gate is pulled to vss. The
* cascode keeps the pull-down's drain below vdd while the gate is lifted. The
* bottom plate's pull-down is weak, so the gate falls before the bottom plate
* leaves in.
XMCHG vdd gate top top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBOT bot trkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCAS gate vdd mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOFF mid trkb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* track: the capacitor is placed between in and the gate. The top switch's
* gate follows the bottom plate, which keeps its own gate-source voltage at vdd.
XMTOP gate pg top top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN in gate bot vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPGH pg trk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPGK pg trk bot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPGB pg gate bot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold capacitor, 1 pF
XCH held vss cap_cmim w=25.8u l=25.8u
.ends adc_sampler
