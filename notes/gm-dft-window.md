# gm_dr1 HD3 read 8 dB worse than it was

Symptom: benches/blocks/gm_dr1.sp printed hd3_dbc = -56.6 dBc (closed loop)
and hd3_est_dbc = -50.6 dBc (held trajectory), where a sweep of the
incremental Gm suggested below -60.

Cause: both DFTs ran over one sample more than a whole period (the window
took both ends of the second microsecond; the dc sweep of the phase stopped
one step short of 64 points), so the fundamental leaked into every bin.

Fix: the window is (0.999 us, 1.999 us) on the linearized 2 ns grid, and the
phase sweep takes exactly 64 points, the deck quitting with an error if it
does not. Same bench: -64.3 and -60.6 dBc.
