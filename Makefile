ifeq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
else ifndef PDK_ROOT
$(error PDK_ROOT is not set: export it as the folder that holds ihp-sg13g2)
endif

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
YOSYS ?= yosys

# power pins are added by yosys, then the ports are renamed to the macro's nets; the verilog
# netlist for the logic bench is written from the same cells before that, from a saved copy,
# because write_verilog sorts the design and would reorder the spice netlist
SYNTH := read_slang rtl/elkora_seq.sv; \
	synth -top elkora_seq -flatten; \
	dfflibmap -liberty $(LIBERTY); \
	abc -liberty $(LIBERTY); \
	setundef -zero; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	design -save mapped; \
	write_verilog -noattr build/elkora_seq.v; \
	design -load mapped; \
	splitnets -ports; \
	opt_clean -purge; \
	read_verilog -noblackbox build/sg13g2_stubs.v; \
	add -global_input VDD 1 =*; \
	add -global_input VSS 1 =*; \
	cd elkora_seq; \
	rename VDD vddd; \
	rename VSS vss; \
	$(foreach bit,0 1 2 3 4 5,rename wake_cycles[$(bit)] wake_cycles$(bit);) \
	cd; \
	setattr -mod -unset top; \
	setattr -mod -set blackbox 1 sg13g2_*; \
	check -assert; \
	write_spice build/elkora_seq.sp

.PHONY: all test wake crossings seq-bench seq-flow model-records plots clean

all: build/elkora_seq.sp

build:
	mkdir -p build

# port lists of the kit cells in the order of their spice subcircuits, without VDD and VSS
build/sg13g2_stubs.v: $(CELL_SPICE) | build
	@test -f $(LIBERTY) || { echo "missing $(LIBERTY)"; exit 1; }
	awk '/^\.subckt sg13g2_/ && NF > 4 { \
		printf "module %s(", $$2; \
		for (i = 3; i <= NF - 2; i++) printf "%s%s", $$i, (i < NF - 2 ? ", " : ");"); \
		for (i = 3; i <= NF - 2; i++) printf " inout %s;", $$i; \
		print " endmodule" }' $< > $@

build/elkora_seq.sp build/elkora_seq.v &: rtl/elkora_seq.sv build/sg13g2_stubs.v
	$(YOSYS) -q -l build/elkora_seq.log -p '$(SYNTH)'

# the sequencer's self-checking bench in Icarus, on the RTL and on the gate netlist
seq-bench: build/elkora_seq.sp build/elkora_seq.v
	python3 -m elkora.seq_bench

# unit tests, then the whole sign-off of every configuration; all of them run before the
# result is taken, so one failure does not hide another
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, which is printed once all
# have ended. The drawn core's run fits beside the whole circuit's long transients.
test: build/elkora_seq.sp build/elkora_seq.v layout
	python3 -m pytest -q tests
	rm -f build/signoff-*.log build/signoff-*.status
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		{ signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status; } & \
	done; wait
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/signoff-$$name.log; \
		test "$$(cat build/signoff-$$name.status)" = 0 || status=1; \
	done; exit $$status

# the whole circuit waking at the typical corner
wake: build/elkora_seq.sp
	signoff sim signoff/elkora.toml wake --corner tt

# every block's benches at the crossing corners, outside CI, two runs at a time
crossings: build/elkora_seq.sp
	python3 -m elkora.crossings --out build/crossings --doc doc/crossings.rst --jobs 2

# the sequencer through the kit's stock OpenROAD flow, with its routing and timing figures
seq-flow:
	python3 -m flow.seq_flow

# the model at each corner and over the mismatch samples, written under doc/
model-records: layout
	python3 -m elkora.model records

# the datasheet's curves, from the model's records and the last whole run's figures
VALUES ?= build/signoff/elkora/spec/values.csv
PLOT_PYTHON := build/plot-venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/plot-venv
	$(PLOT_PYTHON) -m pip install -q matplotlib numpy

plots: build/elkora_seq.sp layout $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots.py $(VALUES)

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot layout-fingers

# the core drawn from the kit's generators, and its own extracted netlist;
# Magic reports a Tcl error in its log and still exits 0
layout: build/layout/elkora_core.gds build/layout/elkora_core.spice

build/layout/elkora_core.gds: layout/elkora_core.tcl layout/strips.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/*.mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/elkora_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -n -A3 '^Error' build/layout/magic.log
	test -s $@

# flat extraction with merged fingers, ports and well diodes as in the schematic
build/layout/elkora_core.spice: build/layout/elkora_core.gds layout/extract.tcl layout/netlist.py spice/elkora_core.sp
	rm -rf $@ build/layout/extract
	mkdir -p build/layout/extract
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract/magic.log 2>&1
	@! grep -n -A3 '^Error' build/layout/extract/magic.log
	$(PYTHON_EXE) layout/netlist.py --cell elkora_core --magic build/layout/extract/elkora_core_flat.spice \
		--gds $< --schematic spice/elkora_core.sp --command "make layout" --out $@

layout-plot: build/layout/elkora_core.gds
	$(PYTHON_EXE) layout/plot.py build/layout/elkora_core.gds doc/layout.png

# single fingers and short strips of the narrow devices
layout-fingers:
	mkdir -p build/layout/finger
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/finger_check.tcl < /dev/null > build/layout/finger/magic.log 2>&1
	@! grep -n -A3 '^Error' build/layout/finger/magic.log

clean:
	rm -rf build
