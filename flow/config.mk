# Stock OpenROAD flow (ORFS) configuration of the sequencer on sky130_fd_sc_hd. FLOW_DIR is the project's
# flow folder, passed by kutpulse/flow.py.
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = kutpulse_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/clock_gate.sv $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timed at the slow and the fast corner of the kit's Liberty, the corners of the architecture's setup note.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A handful of cells: a small fixed die keeps the run short.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# The clock tree feeds eleven registers: the smallest clock buffers and one cluster keep its switching current,
# which the standby bench counts while CLK runs in power-down, low.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1
export CTS_CLUSTER_SIZE = 20
