ifeq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
else ifndef PDK_ROOT
$(error PDK_ROOT is not set: export it as the folder that holds ihp-sg13g2)
endif

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
YOSYS ?= yosys

# power pins are added by yosys, then the ports are renamed to the macro's nets
SYNTH := read_slang rtl/elkora_seq.sv; \
	synth -top elkora_seq -flatten; \
	dfflibmap -liberty $(LIBERTY); \
	abc -liberty $(LIBERTY); \
	setundef -zero; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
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

.PHONY: all test wake clean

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

build/elkora_seq.sp: rtl/elkora_seq.sv build/sg13g2_stubs.v
	$(YOSYS) -q -l build/elkora_seq.log -p '$(SYNTH)'

# unit tests, then the whole sign-off
test: build/elkora_seq.sp
	python3 -m pytest -q tests
	signoff run signoff/elkora.toml

# the whole circuit waking at the typical corner
wake: build/elkora_seq.sp
	signoff sim signoff/elkora.toml wake --corner tt

clean:
	rm -rf build
