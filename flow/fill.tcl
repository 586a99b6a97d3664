# Fill cells before detailed routing

# Fill placed after routing is never checked by the router, so place it here
filler_placement $::env(FILL_CELLS)
check_placement
