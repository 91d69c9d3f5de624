# Clock of acq after global routing

# Read the constraints again, because the flow's probe of the clock period redefines clk without
# its 56 ns high phase, and every later stage would time against a 50 ns one.
read_sdc $::env(ACQ_SDC)
set_propagated_clock [all_clocks]
