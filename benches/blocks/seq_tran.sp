* seq_tran: the rotation sequencer (build/seq.spice, kit cells) on transistors
*
* Supply ramped 0 -> vdd in 100 ns with rst_n low; 160 MHz clock through
* 50 ohm with 100 ps edges; rst_n released at 150 ns; pd high 300-330 ns;
* 5 fF on each output. Clock, rst_n and pd swing to the supply as it ramps.
* Prints:
*   samples            mid-period samples judged (after release, outside pd)
*   onehot_errors      samples where the count of high s bits is not one
*   rotation_errors    consecutive samples where s did not move one place on
*   reset_errors       samples under reset (116-148 ns) not equal to s0 alone
*   pd_state_changes   clock periods inside pd where s moved (clock gated: 0)
*   en_during_pd       highest en inside pd, V (should be near 0)
*   en_outside_pd_min  lowest en from 110 ns on outside pd, reset included, V
*   idd_ua             average supply current over 100 ns at 160 MHz, uA
*   idd_pd_ua          average supply current over 3 periods inside pd, uA
* Run: signoff sim signoff/bierot.toml seq_tran --corner tt
* (build/seq.spice first: bash rtl/build.sh)

.include ../../build/seq.spice

.param tper = 6.25n
.param tclk0 = 1n
.param trst = 150n
.param tpd_on = 300n
.param tpd_off = 330n

* supply
Vdd vdd_s 0 PWL(0 0 100n {vdd})
* ammeter: positive current into the sequencer's vdd
Vidd vdd_s vdd 0
Vss vss 0 0

* unit waveforms, scaled by the supply so no input rises above it
Vclku clku 0 PULSE(0 1 {tclk0} 100p 100p {tper/2-100p} {tper})
Vrstu rstu 0 PWL(0 0 {trst} 0 {trst+100p} 1)
Vpdu  pdu  0 PWL(0 0 {tpd_on} 0 {tpd_on+100p} 1 {tpd_off} 1 {tpd_off+100p} 0)
Bclk  clk_src 0 V = v(vdd)*v(clku)
Brst  rst_src 0 V = v(vdd)*v(rstu)
Bpd   pd_src  0 V = v(vdd)*v(pdu)
Rclk  clk_src clk 50
Rrst  rst_src rst_n 50
Rpd   pd_src  pd 50

Xdut vdd vss clk rst_n pd s0 s1 s2 s3 s4 s5 en seq

* next-stage loads
Cs0 s0 0 5f
Cs1 s1 0 5f
Cs2 s2 0 5f
Cs3 s3 0 5f
Cs4 s4 0 5f
Cs5 s5 0 5f
Cen en 0 5f

.save v(vdd) v(clk) v(rst_n) v(pd) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(en) i(Vidd)

.control
set num_threads=1
tran 0.2n 450n

* figures taken on the simulator's own time points
meas tran en_during_pd max v(en) from=301n to=329n
meas tran en_min_before_pd min v(en) from=110n to=299n
meas tran en_min_after_pd min v(en) from=332n to=450n
meas tran idd_avg_a avg i(Vidd) from=200n to=300n
meas tran idd_pd_avg_a avg i(Vidd) from=305n to=323.75n
let en_lo = en_min_before_pd
if en_min_after_pd lt en_min_before_pd
  let en_lo = en_min_after_pd
end
let idd = 1e6*idd_avg_a
let idd_pd = 1e6*idd_pd_avg_a
echo "en_outside_pd_min = $&en_lo"
echo "idd_ua = $&idd"
echo "idd_pd_ua = $&idd_pd"

* states at mid-period: the clock rises at 1 ns + k*6.25 ns, and the
* linearised plot holds one point every 0.2 ns (the tran step), so sample k
* is point round((1 ns + (k + 0.5)*6.25 ns)/0.2 ns)
linearize v(vdd) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5)
let tper = 6.25e-9
let tclk0 = 1e-9
let dt = 0.2e-9
let vth = 0.5*v(vdd)[1000]

* reset: s must be s0 alone
let nrst = 0
let k = 18
while k lt 24
  let i = floor((tclk0 + (k + 0.5)*tper)/dt + 0.5)
  if (v(s0)[i] lt vth) | (v(s1)[i] gt vth) | (v(s2)[i] gt vth) | (v(s3)[i] gt vth) | (v(s4)[i] gt vth) | (v(s5)[i] gt vth)
    let nrst = nrst + 1
  end
  let k = k + 1
end

* running: one-hot at each sample, and one place on per period
let nsamp = 0
let nerr = 0
let nrot = 0
let npdc = 0
let havep = 0
let p0 = 0
let p1 = 0
let p2 = 0
let p3 = 0
let p4 = 0
let p5 = 0
let pinpd = 0
let k = 27
while k lt 71
  let ts = tclk0 + (k + 0.5)*tper
  let i = floor(ts/dt + 0.5)
  let q0 = v(s0)[i] gt vth
  let q1 = v(s1)[i] gt vth
  let q2 = v(s2)[i] gt vth
  let q3 = v(s3)[i] gt vth
  let q4 = v(s4)[i] gt vth
  let q5 = v(s5)[i] gt vth
  * inpd: the periods of pd, and one each side, left out of the one-hot and
  * rotation counts; frozen: samples whose last clock edge came while pd was
  * high (the gate must have stopped it). 300/330 ns are tpd_on/tpd_off.
  let inpd = (ts gt 300e-9 - tper) & (ts lt 330e-9 + tper)
  let frozen = (ts gt 300e-9) & (ts lt 330e-9)
  if frozen & havep
    if (q0 ne p0) | (q1 ne p1) | (q2 ne p2) | (q3 ne p3) | (q4 ne p4) | (q5 ne p5)
      let npdc = npdc + 1
    end
  end
  if inpd eq 0
    let nsamp = nsamp + 1
    if (q0 + q1 + q2 + q3 + q4 + q5) ne 1
      let nerr = nerr + 1
    end
    if havep & (pinpd eq 0)
      if (q0 ne p5) | (q1 ne p0) | (q2 ne p1) | (q3 ne p2) | (q4 ne p3) | (q5 ne p4)
        let nrot = nrot + 1
      end
    end
  end
  let p0 = q0
  let p1 = q1
  let p2 = q2
  let p3 = q3
  let p4 = q4
  let p5 = q5
  let pinpd = inpd
  let havep = 1
  let k = k + 1
end

echo "samples = $&nsamp"
echo "onehot_errors = $&nerr"
echo "rotation_errors = $&nrot"
echo "reset_errors = $&nrst"
echo "pd_state_changes = $&npdc"
.endc
.end
