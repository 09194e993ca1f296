# cmfb: the two-injection break read wrong at slow_cold

Symptom: `signoff sim signoff/bierot.toml cmfb --corner slow_cold --samples 0
--schematic` stopped with "v(cmi) - v(cmo) is not the injected 1 V: Vlgv is
not in series from cmo to cmi", and on the extracted core the same deck's
operating point failed at slow_cold and cold_fast_passives. At tt and
fast_hot it gave 65.4 and 66.3 degrees.

Cause: the break's DC path, LDC = 1 GH with CDC = 1 F across it, is a
badly conditioned pair at -40 C. Printed from the failing deck, the error of
the injected voltage grew with frequency: 2.4e-10 at 1 kHz, 1.3e-6 at
1 MHz, 0.026 at 100 MHz and 3.04 at its largest. Those elements carry no
current that could drop a volt; the solution itself was wrong.

Fix: LDC 1 kH and CDC 1 mF. At 1 kHz they still leave 0.16 Ohm in series with
the loop against the ~5 kOhm of the CMFB amplifier's output, and the DC
guard works as before. The same slow_cold deck then read the injected volt
within 5e-10 and gave 66.9 degrees at 2.69 MHz.

Second failure, on the drawn core: the operating point's search itself
failed at slow_cold and cold_fast_passives ("Transient op failed, timestep
too small", gmin and source stepping both failed), with the schematic core
it converged. Nodesets on every core node, or more gmin and source steps,
did not help (the generated deck run by plain ngspice); `.option
rshunt=1e12`, 1 TOhm from every node to ground, did. cmfb.sp and noise.sp
carry it. `signoff sim signoff/bierot.toml cmfb noise --corner
tt,slow_cold,fast_hot,cold_fast_passives --samples 0` (extracted core):
pm_deg 65.41, 67.26, 66.26, 65.53 at fu 2.96, 2.60, 3.18, 3.25 MHz; at tt
and fast_hot the same as without it to 0.001 degree (65.407 against
65.4073, 66.261 against 66.2607).
