# function_post: the step's time was read on the sampler's kick

Symptom: with the bootstrapped bench sampler, the function bench put the
output's step 0.64 to 0.91 ns after clk's rising edge at every corner, where
the transmission gate's runs had read 0.89 to 1.99 ns, and the error of a
sample held 1 ns after the edge read 5.4 to 7.2 mV at every corner
(`signoff sim signoff/bierot.toml function --corner
cold_fast_passives,slow_cold,tt,fast_hot,fast_hot_low_supply --samples 0 -j 2
--out build/sampler/fn2`, core extracted).

Cause: the sampler starts to track 0.5 ns after a rising edge, once a frame,
and its switch draws the bootstrap capacitor's charge from the outputs. The
differential part of that kick is steeper than a rotation step (48 mV/ns
against 13 to 15 mV/ns on the tt data of that run, folded per clock period
of the frame), so the folded slope of vod peaked on it.

Fix: folded_slope leaves out the clock period in which tracking starts. On
the same data the step is read at 1.24, 1.99, 0.89, 1.94 and 1.24 ns at tt,
slow_cold, fast_hot, cold_fast_passives and fast_hot_low_supply, and a hold
1 ns after the edge errs by 0.09 to 0.27 mV except at fast_hot, where the step
comes first. tests/test_held.py puts a 40 mV spike at each track start and
checks that the step is still found.
