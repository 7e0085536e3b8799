# Power-mode sequencer
#   make -C rtl            synthesise build/seq/dpram_seq.v (gates) and build/seq/dpram_seq.sp (SPICE)
#   make -C rtl seqbench   Icarus bench on the RTL and the gates
#   make -C rtl seqflow    stock OpenROAD flow on the gate netlist (build/seq/flow/)
#   make -C rtl test       pytest of the scripts (tests/test_seq*.py)

REPO      ?= $(abspath $(CURDIR)/..)
BUILD     ?= $(REPO)/build/seq
PDK_ROOT  ?= /opt/pdk
KIT       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_SPICE := $(KIT)/spice/sky130_fd_sc_hd.spice
KIT_V     := $(KIT)/verilog
PYTHON    ?= python3
PORTS     := CLKA CLKB SLEEP RST_N HDR_N0 HDR_N1 FOOT_EN ISO_A ISO_B WLCLAMP_A WLCLAMP_B \
             READY_A READY_B ASLEEP CLKA_PORT CLKB_PORT VDD VSS

.PHONY: all netlist seqbench seqflow test clean
all: netlist
netlist: $(BUILD)/dpram_seq.v $(BUILD)/dpram_seq.sp

$(BUILD)/dpram_seq.v $(BUILD)/dpram_seq.json &: dpram_seq.sv synth.tcl
	@mkdir -p $(BUILD)
	TMPDIR=/tmp TERM=xterm SEQ_OUT=$(BUILD) SEQ_TOP_V=$(CURDIR)/dpram_seq.sv PDK_ROOT=$(PDK_ROOT) \
	  yosys -q -l $(BUILD)/synth.log -c synth.tcl
	@grep -E '^ +[0-9]+ .*cells$$' $(BUILD)/synth.stat

$(BUILD)/dpram_seq.sp: $(BUILD)/dpram_seq.json yosys2spice.py
	$(PYTHON) yosys2spice.py $< $(KIT_SPICE) dpram_seq $@ --ports $(PORTS)

seqbench: $(BUILD)/dpram_seq.v
	$(PYTHON) $(REPO)/tests/seq/run_seqbench.py --rtl $(CURDIR)/dpram_seq.sv \
	  --gates $(BUILD)/dpram_seq.v --kit-verilog $(KIT_V) --build $(BUILD)

seqflow: $(BUILD)/dpram_seq.v
	$(PYTHON) $(REPO)/flow/seqflow.py --netlist $(BUILD)/dpram_seq.v --build $(BUILD)

test:
	cd $(REPO) && $(PYTHON) -m pytest -q tests/test_seq_yosys2spice.py tests/test_seq_bench.py \
	  tests/test_seq_flow.py

clean:
	rm -rf $(BUILD)
