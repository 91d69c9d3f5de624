# Fill of acq

# Fill every free site ahead of detailed routing
filler_placement $::env(FILL_CELLS)
check_placement
