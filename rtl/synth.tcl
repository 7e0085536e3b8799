# Synthesis of dpram_seq to sky130_fd_sc_hd: yosys -c synth.tcl
# Environment: PDK_ROOT (the kit), SEQ_OUT (output folder), SEQ_TOP_V (RTL file).
# Writes $SEQ_OUT/dpram_seq.v (gate netlist), dpram_seq.json (for the SPICE writer), synth.stat.
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SEQ_OUT)
if {![file exists $lib]} { error "Liberty not found: $lib" }

read_liberty -lib $lib
# The output drivers are kit cells instantiated in the RTL under this define.
read_slang -D DPRAM_SEQ_KIT_DRIVERS $::env(SEQ_TOP_V) --top dpram_seq
hierarchy -check -top dpram_seq
synth -top dpram_seq -flatten
# Flops first (dfrtp for async reset, dfstp for async set), then logic through ABC.
dfflibmap -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
# Constants, if any remain, come from a tie cell rather than from a rail in the gate netlist.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
# Short names for the cells and nets that Yosys and ABC made.
yosys rename -enumerate
check -assert
tee -o $out/synth.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/dpram_seq.v
write_json $out/dpram_seq.json
