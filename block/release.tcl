# Sourced by the flow after its floorplan step (POST_FLOORPLAN_TCL): the instances that
# keep_readback.tcl held are free for the later steps again.
unset_dont_touch [get_cells *]
