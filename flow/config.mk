ELKORA := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = elkora_seq
export DESIGN_NICKNAME = elkora_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ELKORA)/rtl/elkora_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ELKORA)/flow/elkora_seq.sdc
# read again by post_cts.tcl, where SDC_FILE is no longer set
export ELKORA_SDC = $(SDC_FILE)

# kit liberty, typical for synthesis and slow and fast for repair
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# a die sized from utilization is too narrow for the topmetal1 straps (pdn-0185)
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ELKORA)/flow/post_cts.tcl

export MAKE_TRACKS = $(ELKORA)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ELKORA)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(ELKORA)/flow/fill.tcl
