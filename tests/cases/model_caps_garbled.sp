.subckt dpram_slice BLA BLBA
Cw0 BLA BLBA 6.4e-15
Cw1 BLA VSS 2fF
.ends
