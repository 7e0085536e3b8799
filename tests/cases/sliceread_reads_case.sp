* slice read check test reads: the four reads of sliceread_waves.sp
.control
compose read_port values 0 1 0 1
compose read_edge values 10e-9 10e-9 20e-9 20e-9
compose read_bit values 1 0 0 1
let read_strobe = read_edge + 8e-9
.endc
