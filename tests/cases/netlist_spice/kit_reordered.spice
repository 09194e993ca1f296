* kit_mini.spice with the flip-flop's pins in another order: the netlister
* must follow whatever order the kit file gives.
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 VSS VDD RESET_B D CLK Q_N Q
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
