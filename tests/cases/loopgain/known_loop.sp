known loop: two transconductors around a loaded break, T known in closed form
* G1 drives node a (Ra, Ca); the break sits between a and b; b carries its own
* load (Rb, Cb), which the break must keep; G2 turns v(b) into v(c) (Rc, Cc).
* T = gm1*gm2*(Za || Zb)*Zc, positive at DC (negative feedback).
.param gm1=0.2m gm2=0.2m ra=100k ca=100p rb=20k cb=2p rc=50k cc=0.5p
G1 a 0 c 0 {gm1}
Ra a 0 {ra}
Ca a 0 {ca}
Vlgv b a dc 0 ac 0
Ilgi 0 a dc 0 ac 0
Rb b 0 {rb}
Cb b 0 {cb}
G2 0 c b 0 {gm2}
Rc c 0 {rc}
Cc c 0 {cc}
.control
set num_threads=1
set lg_drive = a
set lg_load = b
set lg_fstart = 100
set lg_fstop = 1e9
op
let lg_go = 1
.endc
.include benches/loopgain.ctl
.control
wrdata loopgain.dat lg_t
.endc
.end
