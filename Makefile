# wearable-dpram: build, simulate and sign off.
#   make              build what the runs need: the sequencer netlist (Yosys) and the generated cells
#   make test         the project's own tests (pytest), generated files against their generators
#   make sim CORNER=ss_1v62_m20     the whole macro on transistors at one corner (signoff sim)
#   make mc BENCH=senseamp          the fixed-seed mismatch run of one bench (30 samples, typical)
#   make bench BENCH=access CORNER=tt_1v80_27   any bench at one corner
#   make signoff      signoff run on each configuration in signoff/ (what CI runs)
#   make -k crossings JOBS=4 MACRO_JOBS=4   every bench once at the crossings of the ranges (not CI)
#   make layout       draw the slice (build/layout/dpram_slice.gds, doc/plots/slice_layout.png)
#   make lvs          the slice's sign-off: DRC, LVS, extraction and the read bench on it
#   make shmoo        the error model's BER and margin against supply and corner (not CI)
#   make plots        the datasheet's plots and table from make signoff's and make shmoo's run
#                     folders, after retention runs at five temperatures (not CI)
CORNER  ?= tt_1v80_27
BENCH   ?= senseamp
SAMPLES ?= 30
# each whole-macro ngspice run holds about 4.25 GiB (the kit's binned models, copied for every
# device): five at once fit the 23 GiB machine, so the macro bench's five corners run together
JOBS    ?= 5
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

GENERATED := cells/decoder.sp cells/port_ctrl.sp cells/dpram_macro.sp benches/dut.sp \
             benches/macro_stim.sp benches/macro_strobes.txt benches/access_stim.sp benches/access_strobes.txt benches/power_stim.sp benches/power_strobes.txt benches/retention_stim.sp benches/wake_stim.sp benches/wake_strobes.txt \
             benches/sliceread_dut.sp benches/sliceread_stim.sp benches/sliceread_reads.sp \
             benches/model_stim.sp benches/model_reads.sp

# klayout.db comes with the machine's Python ($PYTHON_EXE), not with python3
PYTHON_EXE ?= $(error PYTHON_EXE is not set: it names the Python that has klayout)

.PHONY: all seq cells test sim mc bench signoff crossings crossings-blocks crossings-macro layout lvs shmoo plots clean
all: seq cells layout

seq:
	$(MAKE) -C rtl netlist

cells:
	$(PYTHON) cells/gen/decoder.py
	$(PYTHON) cells/gen/port_ctrl.py
	$(PYTHON) cells/gen/macro.py
	$(PYTHON) benches/gen_stimulus.py

# The committed generated files must equal what their generators write now.
check-generated: cells
	git diff --exit-code -- $(GENERATED)

test: all check-generated
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl seqbench

sim: all
	signoff sim signoff/dpram.toml macro --corner $(CORNER)

mc: all
	signoff sim signoff/dpram.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

bench: all
	signoff sim signoff/dpram.toml $(BENCH) --corner $(CORNER)

signoff: all
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run -j $(JOBS) $$c || exit 1; done

# Crossings of the specification's ranges (doc/crossings.md): the block benches at nominal (the
# sense amplifier with its row's 30-sample mismatch run), then the whole-macro ones.
CROSS_CONFIG  := signoff/crossings/dpram_crossings.toml
CROSSINGS     := x1_ss_1v98_m20,x2_ff_1v62_70,x3_sf_1v98_70,x4_fs_1v98_m20,x5_ss_1v62_m20_rc_low,x6_ff_1v98_70_rc_high
CROSS_SAMPLES ?= 30
MACRO_JOBS    ?= $(JOBS)
CROSS_SIM     := signoff sim $(CROSS_CONFIG) --corner $(CROSSINGS)

crossings: crossings-blocks crossings-macro

crossings-blocks crossings-macro: SHELL := /bin/bash
crossings-blocks crossings-macro: .SHELLFLAGS := -o pipefail -c

crossings-blocks: all
	@mkdir -p build/crossings
	$(CROSS_SIM) readnm holdnm --samples 0 -j $(JOBS) --out build/crossings/nominal | tee build/crossings/nominal.log
	$(CROSS_SIM) senseamp --samples $(CROSS_SAMPLES) -j $(JOBS) --out build/crossings/senseamp | tee build/crossings/senseamp.log

crossings-macro: all
	@mkdir -p build/crossings
	$(CROSS_SIM) access wake retention -j $(MACRO_JOBS) --out build/crossings/macro | tee build/crossings/macro.log

layout:
	$(PYTHON_EXE) layout/slice.py

lvs: layout
	signoff run -j $(JOBS) signoff/slice.toml

# The error model's bit-error rate and margin over supply and corner: the model bench at each point,
# its comparison transient included; the results are recorded in doc/shmoo.md.
SHMOO_CORNERS := tt_1v80_27,ss_1v62_m20,ff_1v98_70,sf_1v62_m20,fs_1v62_70
SHMOO_VDD     := 1.62,1.71,1.8,1.89,1.98

shmoo: SHELL := /bin/bash
shmoo: .SHELLFLAGS := -o pipefail -c
shmoo: all
	@mkdir -p build/shmoo
	signoff sim signoff/dpram.toml model --corner $(SHMOO_CORNERS) --at vdd=$(SHMOO_VDD) \
	    -j $(JOBS) --out build/shmoo/runs | tee build/shmoo/sim.log
	$(PYTHON) model/shmoo.py build/shmoo/runs build/shmoo/shmoo.csv

# Datasheet plots and electrical table (doc/datasheet.md). RUNS and SLICE_RUNS hold a whole sign-off's
# spec folders, PLOT_RUN names that run in the table. The retention runs go three at a time, as
# each holds about 4.25 GiB.
RUNS       ?= build/signoff/dpram/spec
SLICE_RUNS ?= build/signoff/slice/spec
PLOT_RUN   ?= signoff run, commit $(shell git rev-parse --short HEAD)
RET_TEMPS  ?= -20,0,27,50,70
PLOTS      := $(PYTHON) doc/plots/make_plots.py

plots: all
	@mkdir -p build/plots
	signoff sim signoff/dpram.toml retention --corner ff_1v98_70 --at temp=$(RET_TEMPS) -j 3 --out build/signoff/rettemp
	$(PLOTS) retention build/signoff/rettemp/spec/retention/*/ --out doc/plots/retention_vs_temp.png > build/plots/retention.md
	$(PLOTS) wake $(RUNS)/wake/ss_1v62_m20 --out doc/plots/wake.png > build/plots/wake.md
	$(PLOTS) table --source "$(PLOT_RUN)" $(RUNS)/values.csv --source "$(PLOT_RUN)" $(SLICE_RUNS)/values.csv > build/plots/electrical.md
	$(PLOTS) shmoo build/shmoo/shmoo.csv --out doc/plots/split_ber_vs_supply.png

clean:
	rm -rf build
