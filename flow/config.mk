# ORFS design configuration of the sequencer on ihp-sg13g2

export DESIGN_NAME     = bosun_sequencer
export DESIGN_NICKNAME = bosun_sequencer
export PLATFORM        = ihp-sg13g2

PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# The stock synthesis reads the SystemVerilog through its slang front end, with SYNTHESIS
# defined, so the clock gates come out as the kit cells the RTL instantiates.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT)/rtl/bosun_sequencer.sv
export SDC_FILE           = $(PROJECT)/flow/bosun_sequencer.sdc

# corners from the kit's own Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The macro buffers every heavy output itself, and a buffer on every port cost about 50 cells
# that switch with the data.
export DONT_BUFFER_PORTS = 1

# No clock tree. The ungated clock has 14 sinks within about 30 um, and the macro's own
# clock buffer drives them as it drives the array's gates; a tree of sg13g2_buf_2 drew 36 uW
# more at tt (sequencer and clock buffer, idle bench's sequence). TritonCTS skips a net with
# a single sink, and the hold gate's output is one, so naming only that net builds nothing.
export CTS_ARGS = -clk_nets clk_hold -no_insertion_delay -dont_use_dummy_load

# Timing repair after the CTS step is our own. The SDC counts every port budget from the clk
# port, so it needs no second reading there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.02
export TNS_END_PERCENT    = 100

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(PROJECT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The mode gate's enable comes from the MODE and RST_N ports, and the stock path reports
# from such inputs do not end, so the bench writes its own reports instead.
export SKIP_REPORT_METRICS = 1
