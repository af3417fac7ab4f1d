export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair at the slow and fast corners that sign-off times; both lie outside the supply
# range of the specification (1.71 to 1.89 V).
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core must hold at least one met4 and met5 strap of the stock power grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# PORTS
# Every output gets the smallest buffer, where the port buffering by itself picks a
# delay cell. The inputs have none, since dp/dn keep their hold margin without them and
# each buffer costs about 0.2 uW. Track drives the samplers and is a clock that timing
# repair never resizes, so its buffer is widened to buf_2 after placement.
export BUFFER_PORTS_ARGS = -outputs -buffer_cell sky130_fd_sc_hd__buf_1
export POST_GLOBAL_PLACE_TCL = $(PROJECT_ROOT)/flow/ports.tcl

# CLOCK TREE
# The tree is built on clk alone, of the smallest clock buffer and without dummy loads,
# for its three sinks, and flow/clock.tcl then takes out the level of leaf buffers that
# CTS adds below the root. The clock gates drive the code registers themselves. Their
# delay is left in, not balanced against the other registers, because it is margin for
# the conversion result that reaches the register less than 1.9 ns before the capture edge.
export CTS_ARGS = -clk_nets clk -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
  -root_buf sky130_fd_sc_hd__clkbuf_1 -buf_list sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/clock.tcl
