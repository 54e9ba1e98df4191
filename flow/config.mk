# Counter (rtl/counter.sv) on the stock OpenROAD-flow-scripts, IHP SG13G2, sg13g2_stdcell.
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/run.sh sets FLOW_ROOT (the project's
# root) and WORK_HOME (build/flow).
export DESIGN_NAME     = counter
export DESIGN_NICKNAME = counter
export PLATFORM        = ihp-sg13g2

# the product's counter, GUARD = 768; slang reads the SystemVerilog as the benches' Icarus does
export VERILOG_FILES      = $(FLOW_ROOT)/rtl/counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/counter.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same file under a name of the project's own
export COUNTER_SDC        = $(FLOW_ROOT)/flow/counter.sdc

# The stock flow repairs one corner unless given both: setup at slow, hold at fast.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 0.1 ns beyond the 5% derate, so that each corner read alone keeps a margin;
# setup has nanoseconds to spare at 50 ns, so its margin costs nothing
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# 262 cells, 4,150 um2 after synthesis (half of it the 42 flops): a 35% core routes without
# trouble; the platform's 17.5 um margin holds the power rings.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the tree too: leaves of 8 at most; a root buffer every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Port budgets follow the tree: the flow's own repair after CTS is skipped and post_cts.tcl repeats
# it once the SDC has been read again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ROOT)/flow/post_cts.tcl

# The platform's tracks miss the cells' grid (0.48 um sites, 3.78 um rows = 9 x 0.42).
export MAKE_TRACKS   = $(FLOW_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

# Fillers only: the decap cells break the detailed router's rules when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
