# Fill goes in ahead of detailed routing, where it routes clean. The flow's own fill step after
# routing then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
