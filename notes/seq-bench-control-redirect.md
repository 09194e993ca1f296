# seq: bench comparisons in .control wrote files instead of testing

Symptom: the first seq_tran run stopped with `Error: RHS "inpd" invalid`
(176 errors) and left files named `vth`, `300e-9` and `300e-9)` in the run
folder.

Cause: in ngspice's control language `>` and `<` on a `let` line are
output and input redirection, so `let q0 = b0 > vth` assigned b0 and wrote
it to a file named vth; the vectors meant to hold the comparisons were never
made.

Fix: comparisons written with ngspice's word operators (gt, lt, eq, ne) in
benches/blocks/seq_tran.sp. The deck's checks were then run against three
deliberately broken copies of the netlist (one flop fed from the wrong stage,
the clock gate's enable tied high, s[0] not inverted): each moved its figure
(onehot_errors 7 and rotation_errors 13; pd_state_changes 5; reset_errors 6
and onehot_errors 36), and the unbroken netlist gave zero on all four.
