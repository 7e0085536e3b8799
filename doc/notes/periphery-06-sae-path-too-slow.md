# periphery-06: a timer tap after two inverters fired SAE far too late

**Seen:** scratch deck of one port with two real columns (periphery-05), sf_1v62_m20, the first
redesign: the timer tapped after two inverters, SAEN = OAI21((TAP | SAE), RDEN) and an inverter
12/4 driving SAE. SAE rose 256 ps after the replica wordline's 50 % crossing, at a split of 953 mV
(706 mV at ss, 300 ps). The window of 150-250 mV lies 68-95 ps after that crossing at sf.

**Cause:** at 1.62 V and -20 C the split grows 4.4 mV/ps at sf, so the window is about 25 ps wide,
shorter than one loaded gate. The tap's rise (77 ps) and SAE's own rise into about 115 fF (100 ps)
were each longer than the window. Resizing the four stages brought SAE to 164 ps and 566 mV; an
ordinary gate chain could not get closer, and it ran almost as fast at ss as at sf, where the
split is 1.5 times slower.

**Fix:** two gates from the replica wordline to SAE. The timer's first stage pulls down through
copies of the cell's read path, so its delay follows the read current, and a complex gate with
40 um pull-ups drives SAE directly; the replica row's driver is five times a row's, which gives RWL
a lead of about 40 ps (periphery-05).
