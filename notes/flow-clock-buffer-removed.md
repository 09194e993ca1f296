# flow: the clock buffer named in the RTL was removed

Symptom: in the routed netlist of `bash flow/run.sh`
(build/flow/results/ihp-sg13g2/seq/base/6_final.v) the clock went straight
from the clk port to u_icg/CLK. u_clkbuf (sg13g2_buf_2), present in
1_2_yosys.v, was gone, so the layout no longer matched build/seq.spice,
which keeps it.

Cause: the stock flow takes plain buffers out before placement
(remove_buffers, and the unbuffer move of its timing repair), and nothing
marked this one as wanted.

Fix: flow/keep_cells.tcl (PRE_FLOORPLAN_TCL) sets dont_touch on u_clkbuf
and u_icg. The next run kept both, with slack_slow_ns 0.3462, slack_fast_ns
0.1118 and violations 13 (`bash flow/run.sh`, extracted), where the run
without it gave 0.3519, 0.1138 and 13.
