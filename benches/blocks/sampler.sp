* sampler: the ADC's switch over the outputs' range

.include ../../circuits/follower.spice
.include ../sampler.spice

* range: a follower with n3 at the node range's ends, into 1 pF a side
VDD vdd 0 {vdd}
VR3P r3p 0 0.38
VR3N r3n 0 0.14
IBR ibr 0 10u
XR vdd 0 r3p r3n ibr rtop rbottom bierot_follower
XCRT rtop 0 cap_cmim w=25.8u l=25.8u
XCRB rbottom 0 cap_cmim w=25.8u l=25.8u

* Ron: one sampler tracking a level, with 1 mV across its switch
VA a 0 0.7
VB b 0 0.699
XRON a bm trk trkb vdd 0 adc_sampler
VM bm b 0

* hold error: a follower swept over the node range by a 1 MHz tone, sampled as in
* the filter's benches (tracks 12.5 ns of each 25 ns, holds 13 ns into the frame)
VS3P s3p 0 SIN(0.26 0.12 1meg)
VS3N s3n 0 SIN(0.26 -0.12 1meg)
IB ib 0 10u
XF vdd 0 s3p s3n ib outp outn bierot_follower
XSP outp sp trk trkb vdd 0 adc_sampler
XSN outn sn trk trkb vdd 0 adc_sampler
* the same follower into a fixed 1 pF a side, against which the sampler's kick
* on the output is read
IBF ibf 0 10u
XFR vdd 0 s3p s3n ibf refp refn bierot_follower
XCFP refp 0 cap_cmim w=25.8u l=25.8u
XCFN refn 0 cap_cmim w=25.8u l=25.8u
VTRK trk 0 PULSE(0 {vdd} 0.45n 100p 100p 12.4n 25n)
VTRKB trkb 0 PULSE({vdd} 0 0.45n 100p 100p 12.4n 25n)

.control
set num_threads=1

* find the outputs' range with n3 at the node range's ends
op
let low = v(rbottom)
let high = v(rtop)
echo "out_low_v = $&low"
echo "out_high_v = $&high"

* sweep Ron over 0.45 to 0.9 V, past the outputs' range at every corner of
* the function bench, read 0.2 ns before the hold edge. Each tran opens a new
* plot, so the loop's state is kept in variables.
set ron_max = 0
foreach mv 450 500 550 600 650 700 750 800 850 900
  let level = $mv/1000
  alter va dc=$&level
  let level_b = level - 0.001
  alter vb dc=$&level_b
  tran 0.05n 40n
  meas tran current find i(vm) at=37.8n
  let ron = 0.001/current
  echo "ron_ohm_$mv = $&ron"
  if $mv = 450
    echo "ron_low_ohm = $&ron"
  end
  if $mv = 900
    echo "ron_high_ohm = $&ron"
  end
  if ron > $ron_max
    set ron_max = "$&ron"
  end
end
echo "ron_max_ohm = $ron_max"

* track the tone, then read 40 hold edges over 0.2-1.2 us
tran 0.05n 1.21u
let omega = 2*pi*1e6
let frame = 0
let error_max = 0
let error_sum = 0
let held_c1 = 0
let held_s1 = 0
let held_c3 = 0
let held_s3 = 0
let out_c1 = 0
let out_s1 = 0
let out_c3 = 0
let out_s3 = 0
while frame < 40
  let edge = 200n + 25n*frame + 13n
  let settled = edge + 0.5n
  meas tran held_p find v(sp) at=$&settled
  meas tran held_n find v(sn) at=$&settled
  meas tran out_p find v(outp) at=$&edge
  meas tran out_n find v(outn) at=$&edge
  let held = held_p - held_n
  let out = out_p - out_n
  let error = held - out
  let error_sum = error_sum + error*error
  if abs(error) > error_max
    let error_max = abs(error)
  end
  let held_c1 = held_c1 + held*cos(omega*edge)
  let held_s1 = held_s1 + held*sin(omega*edge)
  let held_c3 = held_c3 + held*cos(3*omega*edge)
  let held_s3 = held_s3 + held*sin(3*omega*edge)
  let out_c1 = out_c1 + out*cos(omega*edge)
  let out_s1 = out_s1 + out*sin(omega*edge)
  let out_c3 = out_c3 + out*cos(3*omega*edge)
  let out_s3 = out_s3 + out*sin(3*omega*edge)
  let frame = frame + 1
end

* the sampler's kick on the follower's output, a side
let kick = abs(v(outp) - v(refp))
meas tran kick_max max kick from=200n to=1.2u
let kick_mv = kick_max*1e3
echo "out_kick_mv = $&kick_mv"

* error of the held differential sample against the output at its hold edge
let error_max_mv = error_max*1e3
let error_rms_mv = sqrt(error_sum/40)*1e3
echo "hold_error_max_mv = $&error_max_mv"
echo "hold_error_rms_mv = $&error_rms_mv"

* HD3 of the held samples and of the output read at the same edges
let held_hd3 = 20*log10(sqrt(held_c3^2 + held_s3^2)/sqrt(held_c1^2 + held_s1^2))
let out_hd3 = 20*log10(sqrt(out_c3^2 + out_s3^2)/sqrt(out_c1^2 + out_s1^2))
echo "held_hd3_dbc = $&held_hd3"
echo "out_hd3_dbc = $&out_hd3"
.endc
.end
