# fillers go in before detailed routing to have its drc count cover them
filler_placement $::env(FILL_CELLS)
