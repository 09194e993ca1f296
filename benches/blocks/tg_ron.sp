* tg_ron: one core switch's on-resistance over the filter nodes' range
* (design review DR5: the NMOS half conducts; the PMOS half stays off).
* The gate is at {vdd} (its phase driver's high level); a 1 mV drop across
* the switch at each node voltage gives Ron. Budget: 2 kOhm at the range's top.
.include ../../circuits/core.spice
VDD vdd 0 {vdd}
VA a 0 0.3
VB b 0 0.299
VG g 0 {vdd}
VGB gb 0 0
XTG a b g gb vdd 0 bierot_tg
.control
set num_threads=1
foreach mv 140 260 380 460
  let v = $mv/1000
  alter va dc=$&v
  let vb_at = v - 0.001
  alter vb dc=$&vb_at
  op
  let ron = 0.001/(-i(va))
  echo "ron_$mv = $&ron"
end
.endc
.end
