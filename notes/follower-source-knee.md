# Follower current source at its knee when slow and cold

Symptom: with n3 at the top of the node range (0.38 V) at ss, -40 C, 1.08 V the
follower left its current source 0.210 V, and follower_headroom (0.18 V at
least) passed on it, while the source needed 0.212 V to reach 98 % of its
saturated current. The margin was -0.003 V. Run:
`signoff sim signoff/bierot.toml follower_dc --corner slow_cold --samples 0`
(schematic), with the 20 um / 1 um source and its knee search below.

Cause: the source (20 um / 1 um at 40 uA, 4 fingers) sat in moderate
inversion, and this kit's PMOS approaches its saturated current slowly below
0.35 V, so its knee was 0.21-0.24 V over the corners, not the 0.12 V that its
comment gave. The old row held a fixed voltage, which said nothing about the
source's own knee.

Fix: the sources are 160 um / 2 um (32 fingers) and the diode 40 um / 2 um, so
the knee is 0.151, 0.155 and 0.164 V at slow_cold, tt and fast_hot. A
wider follower (120 um / 0.3 um) takes the shift from 0.49 to 0.465 V at
slow_cold. The same run gives 0.235 V of headroom and a margin of 0.084 V.
The 1 pF outputs, the 40 uA a side and the shift's role (the specification's
0.18 V at 1.08 V) are unchanged. The load on n3 grew from 24 to 46 fF at
5 MHz (tt), which the core counts with C3.

The row follower_headroom is now the margin past the knee (cs_margin_v, at
least 0.05 V). The bench reads the knee from a second follower instance with
its follower held off and its outp swept, as the point where the current
reaches 98 % of the straight line through its values at 0.35 and 0.55 V.
The same search runs on a reference curve of known knee (30 mV ln 50 =
117.4 mV) in the same deck, and no margin is printed unless that reads within
2 mV, the replica carries 40 uA within 10 uA, and the knee lies inside the
sweep. Checked by editing the generated deck and running it in ngspice: a
reference with twice or half the time constant, the replica's bias at zero,
5 uA or 20 uA each leave the margin unprinted, and a replica with its output
node disconnected stops the run with an error.
