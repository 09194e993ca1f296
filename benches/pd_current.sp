* pd_current: supply current in power-down, from a transient
.include ../circuits/bierot.spice

* pd asserted at 600 ns with the clock running, then held
* The harness's own pd source (0 V) would fix pd low, so this deck carries
* the harness lines itself with pd from a PWL source.
VINP ip 0 0.2
VINN in 0 0.2
VVDD vdd 0 PWL(0 0 100n {vdd})
VRST rst_s 0 PWL(0 0 153n 0 153.1n {vdd})
RRST rst_s rst_n 1k
VPD pd_s 0 PWL(0 0 600n 0 600.1n {vdd})
RPD pd_s pd 1k
VCLK clk_s 0 PULSE(0 {vdd} 0 100p 100p 3.025n 6.25n)
RCLK clk_s clk 50
IREF vdd iref 10u
RINP ip inp 100
RINN in inn 100
XDUT vdd 0 inp inn clk rst_n pd iref outp outn bierot
VTRK trk 0 PULSE(0 {vdd} 1n 100p 100p 12.4n 25n)
VTRKB trkb 0 PULSE({vdd} 0 1n 100p 100p 12.4n 25n)
XSNP outp trk sp 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSPP outp trkb sp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCSP sp 0 cap_cmim w=25.8u l=25.8u
XSNN outn trk sn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSPN outn trkb sn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCSN sn 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1

* loosen reltol, keep the charge floor
* The default chgtol (10 fC) is more than a flip-flop's inner node moves, so at reltol
* 1e-3 the step across a latch flip grew to 100 ps and a Newton step that diverged there
* stalled the run. With chgtol at 1 fC those flips are resolved as at reltol 1e-4
* (notes/sim-timestep-rst-n.md).
option reltol=1e-3 chgtol=1e-15

* run with the clock going, then in power-down
save v(vdd) i(vvdd) i(iref)
tran 0.25n 1.2u

* average over whole 25 ns periods, running and powered down
* The 10 uA reference is drawn from the same supply; the figures leave it out.
meas tran idd_run avg i(vvdd) from=400n to=600n
meas tran idd_pd avg i(vvdd) from=1000n to=1200n
let idd_run_ua = -idd_run*1e6 - 10
let idd_pd_ua = -idd_pd*1e6 - 10
echo "idd_run_ua = $&idd_run_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
