* model follower: one side's transfer from n3 into the sampler

* bias cell and follower as in the filter
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vpd pd 0 0
Xbias vdd 0 iref pd ibg ibf vcmr bierot_bias
Rgm ibg vdd 1
Xfol vdd 0 n3p n3n ibf outp outn bierot_follower
Xclp outp 0 cap_cmim w=25.8u l=25.8u
Xcln outn 0 cap_cmim w=25.8u l=25.8u
* sweep n3p about the common mode from under vss to over vdd, n3n held there
Vdev dev 0 0
Bn3p n3p 0 v = {vcm} + v(dev)
Vn3n n3n 0 {vcm}
.csparam lowest={lowest}
.csparam highest={highest}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vdev $&lowest $&highest 0.005
wrdata follower.dat v(dev) v(outp)
.endc
.end
