# seq: Icarus stopped on the kit's cell models

Symptom: `iverilog -g2012` on rtl/seq.sv with the kit's
sg13g2_stdcell.v and sg13g2_udp.v wrote no output file and printed
"sorry: ifnone with an edge-sensitive path is not supported" for cells the
sequencer does not use (sg13g2_a21o_1 first, line 42). Reading the file with
`-l` instead gave the same.

Cause: Icarus 13.0 parses every module of a source file, and some specify
blocks of the model file use `ifnone` on edge-sensitive paths, which it
cannot parse. No define in the model file removes them.

Fix: benches/sequencer.sh copies the two modules the RTL instantiates
(sg13g2_buf_2, sg13g2_lgcp_1) unchanged from the kit's file into the run
folder and compiles those with sg13g2_udp.v. Without -gspecify, Icarus
ignores their specify blocks and drives the clock gate's delayed_CLK and
delayed_GATE straight from CLK and GATE, so the gate's latch works in zero
delay. Checked with `bash benches/sequencer.sh` (RTL, Icarus): failures 0,
unknown_outputs 0, and failures 1418 with
tests/faults/seq_refill_all_stages.patch applied to a copy.
