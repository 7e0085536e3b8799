# dpram_seq synthesis
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SEQ_OUT)
if {![file exists $lib]} { error "Liberty not found: $lib" }

# read the RTL with its kit drivers
read_liberty -lib $lib
read_slang -D DPRAM_SEQ_KIT_DRIVERS $::env(SEQ_TOP_V) --top dpram_seq
hierarchy -check -top dpram_seq

# map flops, then logic
synth -top dpram_seq -flatten
dfflibmap -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*

# tie constants to conb cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# rename and check
yosys rename -enumerate
check -assert

# write netlists and statistics
tee -o $out/synth.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/dpram_seq.v
write_json $out/dpram_seq.json
