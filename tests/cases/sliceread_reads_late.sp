* slice read check test reads: the four reads and a fifth whose strobe is after the run's end
.control
compose read_port values 0 1 0 1 0
compose read_edge values 10e-9 10e-9 20e-9 20e-9 30e-9
compose read_bit values 1 0 0 1 1
let read_strobe = read_edge + 8e-9
.endc
