# OpenROAD-flow-scripts configuration of cfgreg16 on the sky130hd platform. The project's
# Makefile runs the installed flow with DESIGN_CONFIG pointing here and WORK_HOME under build/,
# and sets BITCALM_ROOT to the repository.
export DESIGN_NAME     = cfgreg16
export DESIGN_NICKNAME = cfgreg16
export PLATFORM        = sky130hd

# the netlist that block/synth.tcl maps onto the library, in place of the flow's synthesis
export SYNTH_NETLIST_FILES = $(BITCALM_ROOT)/build/block/cfgreg16_mapped.v
export SDC_FILE            = $(BITCALM_ROOT)/block/constraint.sdc

export ADDITIONAL_LEFS = $(sort $(wildcard $(BITCALM_ROOT)/build/lef/bcr_*.lef))
export ADDITIONAL_LIBS = $(BITCALM_ROOT)/build/lib/bitcalm_tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(sort $(wildcard $(BITCALM_ROOT)/build/gds/bcr_*.gds))

# repair must not swap a library cell for its hd twin
export DONT_USE_CELLS += sky130_fd_sc_hd__dfxtp_* sky130_fd_sc_hd__mux2_* sky130_fd_sc_hd__mux2i_* \
                         sky130_fd_sc_hd__mux4_* sky130_fd_sc_hd__einvp_* sky130_fd_sc_hd__ebufn_* \
                         sky130_fd_sc_hd__dlxtp_*

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

export PRE_FLOORPLAN_TCL  = $(BITCALM_ROOT)/block/keep_readback.tcl
export POST_FLOORPLAN_TCL = $(BITCALM_ROOT)/block/release.tcl
