# ORFS configuration of dpram_seq (sky130hd). The flow places and routes the same gate netlist that
# rtl/ writes to SPICE (build/seq/dpram_seq.v), so what is routed and timed is what is simulated.
# Run through flow/seqflow.py, which sets SEQ_NETLIST and WORK_HOME.
export DESIGN_NAME      = dpram_seq
export DESIGN_NICKNAME  = dpram_seq
export PLATFORM         = sky130hd

export SYNTH_NETLIST_FILES = $(SEQ_NETLIST)
export VERILOG_FILES       = $(SEQ_NETLIST)
export SDC_FILE            = $(SEQ_FLOW_DIR)/dpram_seq.sdc

# Timed and repaired at both ends: slow (ss, -40 C, 1.60 V, below the specification's 1.62 V and
# -20 C) and fast (ff, -40 C, 1.95 V), the kit's nearest Liberty corners on the safe side.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# 32 cells: a small square core with room for the tap cells and the grid.
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100
# The output drivers are the RTL's own (kept by keep.tcl); no port buffers on top of them.
export EQUIVALENCE_CHECK = 0
export FOOTPRINT_TCL    = $(SEQ_FLOW_DIR)/keep.tcl
export DONT_BUFFER_PORTS = 1
