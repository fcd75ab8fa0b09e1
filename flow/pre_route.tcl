# ==============================================================================
# pre_route.tcl: fill cells ahead of detailed routing
# ==============================================================================
# Fill placed before detailed routing is routed around and comes out clean.
# The flow's own fill step after routing then finds no gaps left.
filler_placement $::env(FILL_CELLS)
check_placement
