# seq: power-up and start states without reset (DR6)

Run by hand at tt (27 C, 1.2 V) with plain ngspice on build/seq.spice as
built from rtl/seq.sv (15 kit cells), the seq_tran deck's sources and loads,
rst_n held high from the start. States are read at mid-period (threshold
vdd/2); "clock n" is the state after the n-th rising clock edge.

Supply ramp 0 -> 1.2 V in 100 ns, rst_n high throughout:
- clock running during the ramp: s = 000001 from the moment the outputs
  are valid (vdd about 0.65 V), rotating one place a clock from then on;
- clock held low until the supply is up: s = 000001 at the first clock,
  then rotating.
In both the simulator brings every flop up cleared (all nodes start at 0 V),
so s[0], stored inverted, comes up alone: one-hot from the start. A ramp in
silicon need not resolve that way, so the start states below were forced.

Supply at 1.2 V from t = 0, the synchroniser forced released (rsync = 11)
and the ring's six flops forced through .ic on each slave latch (net5 = Q,
net2 = not Q; start state read back at 0.4 ns), s5..s0:

| start  | clock 1 | 2      | 3      | 4      | 5      | one-hot from |
|--------|---------|--------|--------|--------|--------|--------------|
| 000000 | 000001  | 000010 | 000100 | 001000 | 010000 | clock 1 |
| 111111 | 111110  | 111100 | 111000 | 110000 | 100000 | clock 5 |
| 011111 | 111110  | 111100 | 111000 | 110000 | 100000 | clock 5 |
| 000011 | 000110  | 001100 | 011000 | 110000 | 100000 | clock 5 |
| 101010 | 010100  | 101000 | 010000 | 100000 | 000001 | clock 3 |

Every start reached one-hot within 5 clocks (the NOR refill's bound), inside
the 6 clocks that DR6 asks, and stayed one-hot and rotating to the end of the
run (12 clocks). The all-64-states check with reset released at each clock
offset belongs to the logic's Icarus bench, not yet written.
