# havring_logic on ihp-sg13g2

HAVRING_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
HAVRING_LOGIC := $(abspath $(HAVRING_FLOW)/../logic)

export DESIGN_NAME = havring_logic
export DESIGN_NICKNAME = havring
export PLATFORM = ihp-sg13g2

# SystemVerilog through the slang frontend that is built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(HAVRING_LOGIC)/, \
	clock_gate.sv wrap_counter.sv phase_sampler.sv ring_window.sv band_search.sv trim_divider.sv \
	slip_detector.sv lock_detector.sv backstop.sv freq_monitor.sv apb_regs.sv \
	sequencer.sv havring_logic.sv)
export SDC_FILE = $(HAVRING_FLOW)/constraint.sdc

# Repair at the kit's slow and fast corners, not at the typical one only: the platform's SLOW_LIB_FILES
# and FAST_LIB_FILES, sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C
export CORNERS = slow fast

# A modest utilisation and two sites of padding on either side of each cell: the cells' pins are reached
# by Via1 onto Metal2, and cells that abut leave Metal2 so crowded that the detailed router spends most
# of its time on Metal2 spacing and shorts. Placement is not timing-driven: the slack is wide, and the
# repair after the tree closes what is left.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export GPL_TIMING_DRIVEN = 0

# Liberty's fanout limit of 8 binds the clock tree too. Small buffers serve a 50 MHz tree: the default
# sg13g2_buf_16 throughout took 2.5 mW at the typical corner against about 1 mW for sg13g2_buf_2 and
# sg13g2_buf_4. With the idle registers gated, sg13g2_buf_1 and sg13g2_buf_2 saved 0.07 mW more, and
# sg13g2_buf_1 alone another 0.04 mW.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1

# Timing repair after the tree, with the SDC sourced again so that port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HAVRING_FLOW)/post_cts.tcl
export HAVRING_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Tracks on the cells' grid, and global routing that leaves Metal2 and Metal3 mostly to pin access
export MAKE_TRACKS = $(HAVRING_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HAVRING_FLOW)/fastroute.tcl

# Bound the detailed router by its iteration count
export DETAILED_ROUTE_END_ITERATION = 20

# The bench reads its own reports, not the flow's metrics at each step
export SKIP_REPORT_METRICS = 1

# Share the machine
export NUM_CORES ?= 2
