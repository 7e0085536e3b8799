# Keep the output drivers
# The floorplan step sources this file before it removes buffers, so dont_touch must be set here.
foreach inst [get_cells u_*] { set_dont_touch $inst }
puts "dpram_seq: [llength [get_cells u_*]] output drivers kept (dont_touch)"
