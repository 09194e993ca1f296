# Phase non-overlap over 0.5 ns at slow_cold

Symptom: benches/blocks/phases_tran.sp gave a non-overlap of 0.31 ns at tt,
0.51 ns at slow_cold and 0.21 ns at fast_hot with 1 um PMOS in the NOR's
series stack: slow_cold was over the 0.5 ns budget (every ns of non-overlap is
taken from the 6.25 ns phase in which the switches settle).

Cause: the non-overlap is the NOR's rise through three series PMOS plus two
inverters, and the series stack slows most at ss, -40 C, 1.08 V.

Fix: the NOR's PMOS widened to 1.4 um. Same bench after the change:
0.45 ns at slow_cold, 0.19 ns at fast_hot (schematic, ideal one-hot states).
