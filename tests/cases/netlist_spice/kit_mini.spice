* The .subckt lines of four IHP SG13G2 standard cells, typed in from the kit's
* sg13g2_stdcell.spice with their pin order (bodies left out), for the
* netlister's tests. The dfrbp_1 line is split with a continuation on purpose.
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
