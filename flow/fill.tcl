# Fill before detailed routing

# Place the fill cells here rather than after routing, so that the router
# sees them and its violation count covers the final layout.
filler_placement $::env(FILL_CELLS)
check_placement
