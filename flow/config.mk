# havring_logic through the stock OpenROAD flow on ihp-sg13g2.
# Run from the flow's own folder: make -C $FLOW_HOME DESIGN_CONFIG=<this file> finish
# (havring/flow_bench.py does so, with WORK_HOME in its own folder).

HAVRING_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
HAVRING_LOGIC := $(abspath $(HAVRING_FLOW)/../logic)

export DESIGN_NAME = havring_logic
export DESIGN_NICKNAME = havring
export PLATFORM = ihp-sg13g2

# SystemVerilog through the slang frontend that is built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(HAVRING_LOGIC)/, \
	wrap_counter.sv phase_sampler.sv ring_window.sv band_search.sv trim_divider.sv \
	slip_detector.sv lock_detector.sv backstop.sv freq_monitor.sv apb_regs.sv \
	sequencer.sv havring_logic.sv)
export SDC_FILE = $(HAVRING_FLOW)/constraint.sdc

# Repair at the kit's slow and fast corners, not at the typical one only
export CORNERS = slow fast

# A modest utilisation keeps placement and routing short
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, with the SDC sourced again so that port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HAVRING_FLOW)/post_cts.tcl
export HAVRING_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Tracks on the cells' grid and a lighter layer adjustment cut routing time
export MAKE_TRACKS = $(HAVRING_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HAVRING_FLOW)/fastroute.tcl

# Bound the detailed router by its iteration count
export DETAILED_ROUTE_END_ITERATION = 20

# Share the machine
export NUM_CORES ?= 2
