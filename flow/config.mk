# ------------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of sar_ctrl on sky130hd
# ------------------------------------------------------------------------------

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design
export DESIGN_NAME        = sar_ctrl
export DESIGN_NICKNAME    = sar_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's clock-gate map is a plain wire unless this is defined.
export VERILOG_DEFINES += -D OPENROAD_CLKGATE

# ---- corners
# The flow repairs both corners at once. They are the two that sign-off of a
# sky130hd block times, and the typical one is read only for power.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
TYPICAL_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# ---- floorplan and placement
# A dense placement keeps the clock and counter nets short, and their
# switching is most of the block's power.
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.80

# ---- clock tree
# Only CLK gets a tree. It drives the clock gates and a few free-running
# flip-flops, so small buffers are enough at 16 MHz. Each gate drives its own
# 6 to 17 flip-flops directly. Dummy loads and the delay buffers that would
# balance the gated branches against the free one are left out, since they
# drew more power than the gates saved.
CTS_BUFFERS = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_ARGS = -clk_nets clk -sink_clustering_enable -repair_clock_nets -buf_list {$(CTS_BUFFERS)} \
                  -root_buf sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load -delay_buffer_derate 0 \
                  -no_insertion_delay

# ---- ports
# Every output drives one kit cell next to the block, so the port buffers
# that the flow would add draw power for nothing.
export DONT_BUFFER_PORTS = 1

# ---- repair
export HOLD_SLACK_MARGIN = 0.1

# ---- machine
# The flow's rows come last in sign-off, when most cores are idle.
export NUM_CORES = 3
