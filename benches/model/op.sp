* model op: node capacitances, input pole and transconductor table

* blocks as in the filter, every core switch open
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vpd pd 0 0
Xbias vdd 0 iref pd ibg ibf vcmr bierot_bias
Xgm vdd 0 inp inn ibg vcmr n1p n1n cm cm gkp gkn gkp gkn bierot_gm
Xcore vdd 0 p p p p p p pb pb pb pb pb pb n1p n1n n3p n3n bierot_core
Xfol vdd 0 n3p n3n ibf outp outn bierot_follower
Xclp outp 0 cap_cmim w=25.8u l=25.8u
Xcln outn 0 cap_cmim w=25.8u l=25.8u
Vp p 0 0
Vpb pb 0 {vdd}

* input: vid about 0.2 V common mode, 100 ohm a side
Vvid vid 0 dc 0 ac 1
Vicm icm 0 0.2
Eip ip icm vid 0 0.5
Ein in icm vid 0 -0.5
Rip ip inp 100
Rin in inn 100

* n1 holders: open (1 TOhm) for the capacitances, 1 mOhm for the table
* Vap and Van read the current from the transconductor into each node.
Vcmh cmh 0 0.3
Vvd vd 0 0
Ehp hp cmh vd 0 0.5
Ehn hn cmh vd 0 -0.5
Vap n1p ap 0
Van n1n an 0
Rhp ap hp 1e12
Rhn an hn 1e12

* test currents for the capacitances
* Differential into the history nodes (+1 A on p, -1 A on n) and one into each
* rotating capacitor. Inner nodes are reached by their names inside the core;
* 10 GOhm to the common mode keeps each floating node defined at DC.
Vcm vb 0 0.3
I1P 0 n1p dc 0 ac 1
I1N 0 n1n dc 0 ac 1 180
I2P 0 xcore.n2p dc 0 ac 1
I2N 0 xcore.n2n dc 0 ac 1 180
I3P 0 n3p dc 0 ac 1
I3N 0 n3n dc 0 ac 1 180
IR0 0 xcore.r0 dc 0 ac 1
IR1 0 xcore.r1 dc 0 ac 1
IR2 0 xcore.r2 dc 0 ac 1
IR3 0 xcore.r3 dc 0 ac 1
IR4 0 xcore.r4 dc 0 ac 1
IR5 0 xcore.r5 dc 0 ac 1
RL2P xcore.n2p vb 10g
RL2N xcore.n2n vb 10g
RL3P n3p vb 10g
RL3N n3n vb 10g
RLR0 xcore.r0 vb 10g
RLR1 xcore.r1 vb 10g
RLR2 xcore.r2 vb 10g
RLR3 xcore.r3 vb 10g
RLR4 xcore.r4 vb 10g
RLR5 xcore.r5 vb 10g

.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find the common mode
op
let vcm_v = (v(n1p) + v(n1n))/2
let vdd_v = v(vdd)
echo "vcm_v = $&vcm_v"
echo "vdd_v = $&vdd_v"
set vcmx = "$&vcm_v"
alter Vcm dc = $vcmx
alter Vcmh dc = $vcmx

* measure capacitances at the common mode
* A history capacitor is a side's share of the differential admittance,
* Im(2/(vp - vn))/w; a rotating one is Im(1/v)/w.
op
alter Vvid ac = 0
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c1_f = imag(2/(v(n1p) - v(n1n)))/w
let c2_f = imag(2/(v(xcore.n2p) - v(xcore.n2n)))/w
let c3_f = imag(2/(v(n3p) - v(n3n)))/w
let cr0_f = imag(1/v(xcore.r0))/w
let cr1_f = imag(1/v(xcore.r1))/w
let cr2_f = imag(1/v(xcore.r2))/w
let cr3_f = imag(1/v(xcore.r3))/w
let cr4_f = imag(1/v(xcore.r4))/w
let cr5_f = imag(1/v(xcore.r5))/w
echo "c1_f = $&c1_f"
echo "c2_f = $&c2_f"
echo "c3_f = $&c3_f"
echo "cr0_f = $&cr0_f"
echo "cr1_f = $&cr1_f"
echo "cr2_f = $&cr2_f"
echo "cr3_f = $&cr3_f"
echo "cr4_f = $&cr4_f"
echo "cr5_f = $&cr5_f"

* input pole from the inputs to the pair's gates
alter I1P ac = 0
alter I1N ac = 0
alter I2P ac = 0
alter I2N ac = 0
alter I3P ac = 0
alter I3N ac = 0
alter IR0 ac = 0
alter IR1 ac = 0
alter IR2 ac = 0
alter IR3 ac = 0
alter IR4 ac = 0
alter IR5 ac = 0
alter Vvid ac = 1
ac dec 100 100k 1g
wrdata pole.dat v(xgm.inpf) v(xgm.innf)

* hold n1 and sweep the transconductor
alter Vvid ac = 0
alter Rhp = 1e-3
alter Rhn = 1e-3
dc Vvid -0.14 0.14 0.01 Vvd -1.2 1.2 0.04
wrdata gm.dat v(vid) v(vd) i(Vap) i(Van)

* Gm against frequency with n1 held at the origin
op
alter Vvid ac = 1
ac dec 50 10k 2g
wrdata gmac.dat i(Vap) i(Van)
.endc
.end
