# fillers placed after detailed routing can break the rules, so they go in first
filler_placement $::env(FILL_CELLS)
