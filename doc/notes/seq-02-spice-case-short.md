# seq-02: the first SPICE netlist shorted FOOT_EN's driver

**Symptom.** On transistors (scratch deck, tt_1v80_27) FOOT_EN sat at 1.74 V in retention instead
of 0, and the sequencer drew 1.2 mA from VDD with the clocks stopped.

**Cause.** The RTL's internal net `foot_en` fed the buf_8 that drives the port `FOOT_EN`. Verilog
tells them apart; SPICE folds case, so in the first `build/seq/dpram_seq.sp` the buffer's input and
output were one node. The Icarus bench could not see it (it runs the Verilog netlist). The same deck
also first mis-named its own nodes `ca`/`CA`, shorting a clock source to WLCLAMP_A.

**Fix.** `rtl/yosys2spice.py` compares net names in lower case and renames an internal net that
differs from a port or another net only in case (`foot_en_1`); a port that differs from another
only in case is an error. A pytest case (`test_net_differing_from_a_port_only_in_case_is_renamed`)
holds it. The RTL's net is renamed `foot_on` as well. After the fix the transistor deck gives the
right sequence at tt_1v80_27 and ff_1v98_70 and 3.2 nA in retention at ff_1v98_70.
Any copy of the netlist made before the fix must be regenerated (`make -C rtl`).
