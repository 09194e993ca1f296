* common: bench harness of the filter decks

* harness
* .included by each filter deck after its input sources.
* Supply ramped from 0 to {vdd} in 100 ns with rst_n low; rst_n released at
* 153 ns, between clock edges; pd low. The 160 MHz clock comes through 50 ohm
* with 100 ps edges; rst_n and pd through 1 kOhm. iref: 10 uA drawn from the
* supply, so the supply current holds it. The outputs drive the ADC's sampler:
* a bootstrapped NMOS switch and a 1 pF cmim per side (benches/sampler.spice),
* tracking half of each 40 MHz period. The deck's own sources drive ip and in
* (0.2 V common mode), which reach the IP through 100 ohm per side.
VVDD vdd 0 PWL(0 0 100n {vdd})
VRST rst_s 0 PWL(0 0 153n 0 153.1n {vdd})
RRST rst_s rst_n 1k
VPD pd_s 0 0
RPD pd_s pd 1k
VCLK clk_s 0 PULSE(0 {vdd} 0 100p 100p 3.025n 6.25n)
RCLK clk_s clk 50
IREF vdd iref 10u
RINP ip inp 100
RINN in inn 100
XDUT vdd 0 inp inn clk rst_n pd iref outp outn bierot
* the ADC's sampler, one per side: tracks for 12.5 ns of each 25 ns
* It holds 0.5 ns after a clk rising edge, where the output has settled and the
* phases have not yet moved (function bench, held_error_mv).
.include sampler.spice
VTRK trk 0 PULSE(0 {vdd} 0.45n 100p 100p 12.4n 25n)
VTRKB trkb 0 PULSE({vdd} 0 0.45n 100p 100p 12.4n 25n)
* The sampler runs from the ADC's own supply, ramped with the filter's, so that
* the current that charges its bootstrap capacitors stays out of power_mw.
VADC vadc 0 PWL(0 0 100n {vdd})
XSAMPP outp sp trk trkb vadc 0 adc_sampler
XSAMPN outn sn trk trkb vadc 0 adc_sampler
