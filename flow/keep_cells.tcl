# Keep the RTL's kit cells
# The flow would otherwise take the clock buffer u_clkbuf out as a plain
# buffer, and the layout would no longer match the simulated netlist.
set_dont_touch [get_cells {u_clkbuf u_icg}]
