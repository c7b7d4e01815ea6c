# Sourced by the flow before its floorplan step (PRE_FLOORPLAN_TCL). Each rdata bit has four
# bcr_einvp_1 drivers, and the floorplan's dead-logic removal keeps one driver of a net and
# removes the other three with their inverters and enable decode. The mapped netlist holds no
# dead logic, so every instance is kept through that step; POST_FLOORPLAN_TCL releases them.
set_dont_touch [get_cells *]
