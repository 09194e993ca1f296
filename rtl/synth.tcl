# bierot sequencer: Yosys synthesis of rtl/seq.sv onto the IHP SG13G2 standard
# cells. Run from the work tree's top by rtl/build.sh (yosys -c rtl/synth.tcl).
# Writes build/seq/seq.json (read by rtl/netlist_spice.py), a gate-level
# Verilog copy and the cell statistics.

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq

# Kit cells as black boxes, so the buffer and clock gate named in the RTL stay.
yosys read_liberty -lib $lib
yosys read_slang rtl/seq.sv
yosys hierarchy -check -top seq

yosys synth -top seq -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean -purge
# Constants, if any, come from the kit's tie cells.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert -noinit

yosys tee -o $out/stat.txt stat -liberty $lib
yosys write_json $out/seq.json
yosys write_verilog -noattr -noexpr $out/seq_syn.v
