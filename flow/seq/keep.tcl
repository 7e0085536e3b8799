# Sourced by the ORFS floorplan step (FOOTPRINT_TCL) before it removes buffers: the output drivers
# that dpram_seq.sv instantiates (u_*) are sized for the macro's loads and are kept as they are,
# so that the routed design keeps the drivers that the SPICE netlist simulates.
foreach inst [get_cells u_*] { set_dont_touch $inst }
puts "dpram_seq: [llength [get_cells u_*]] output drivers kept (dont_touch)"
