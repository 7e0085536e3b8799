# dpram_seq flow configuration
export DESIGN_NAME      = dpram_seq
export DESIGN_NICKNAME  = dpram_seq
export PLATFORM         = sky130hd

# take the synthesised netlist as it is
export SYNTH_NETLIST_FILES = $(SEQ_NETLIST)
export VERILOG_FILES       = $(SEQ_NETLIST)
export SDC_FILE            = $(SEQ_FLOW_DIR)/dpram_seq.sdc

# time and repair at slow and fast
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# small square core
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100

# keep the RTL's output drivers
export EQUIVALENCE_CHECK = 0
export FOOTPRINT_TCL    = $(SEQ_FLOW_DIR)/keep.tcl
export DONT_BUFFER_PORTS = 1

# Build trees only after the clock gates: a buffer ahead of a gate would switch in retention.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets "rst_clk state_clk sync_clk"
