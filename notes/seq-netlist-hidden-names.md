# seq: netlister named nets after Yosys's internal names

Symptom: the first build/seq.spice had nets such as `9y` (a node name
starting with a digit) and instances such as
`Xabc_96_auto_blifparse_cc_397_parse_blif_100`.

Cause: rtl/netlist_spice.py took every Yosys netname and cell name, hidden
ones included ($abc$96$...\9Y), and made them SPICE-safe by replacing
characters, which keeps the meaningless tail.

Fix: only public (hide_name 0) names are kept; a hidden net becomes n<bit>
and a hidden cell Xg<n>, numbered in the JSON's order. Port and public net
names are unchanged (s0..s5, s0_n, gclk, rst_s_n, rsync_0).
