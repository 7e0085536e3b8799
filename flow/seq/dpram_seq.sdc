# dpram_seq timing constraints
current_design dpram_seq

# unrelated 100 MHz clocks
create_clock -name clka -period 10.0 [get_ports CLKA]
create_clock -name clkb -period 10.0 [get_ports CLKB]
set_clock_uncertainty 0.2 -setup [all_clocks]
set_clock_uncertainty 0.05 -hold [all_clocks]

# 5% derate early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SoC inputs, SLEEP from a CLKA flop
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {SLEEP RST_N}]
set_input_delay -clock clka -max 3.0 [get_ports SLEEP]
set_input_delay -clock clka -min 0.3 [get_ports SLEEP]

# Bound RST_N's recovery paths but time no hold, because RST_N is asynchronous and its release
# passes two CLKA flops.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# Bound the wake flag's crossing into the CLKB synchroniser (data and clear) to half a CLKB
# period, with no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clka] -to [get_clocks clkb]
set_false_path -hold -from [get_clocks clka] -to [get_clocks clkb]

# estimated loads of the macro's gates
set_load 2.2  [get_ports {HDR_N[1]}]
set_load 0.15 [get_ports {HDR_N[0]}]
set_load 0.5  [get_ports FOOT_EN]
set_load 0.05 [get_ports {WLCLAMP_A WLCLAMP_B ISO_A ISO_B}]
set_load 0.02 [get_ports {READY_A READY_B ASLEEP}]

# outputs valid 2 ns before the launching clock's next edge
set_output_delay -clock clka -max 2.0 [get_ports {HDR_N[0] HDR_N[1] FOOT_EN ISO_A WLCLAMP_A READY_A ASLEEP}]
set_output_delay -clock clka -min 0.0 [get_ports {HDR_N[0] HDR_N[1] FOOT_EN ISO_A WLCLAMP_A READY_A ASLEEP}]
set_output_delay -clock clkb -max 2.0 [get_ports {ISO_B WLCLAMP_B READY_B}]
set_output_delay -clock clkb -min 0.0 [get_ports {ISO_B WLCLAMP_B READY_B}]
