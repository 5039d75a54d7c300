export DESIGN_NAME = eskora_seq
export DESIGN_NICKNAME = eskora_seq
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/eskora_seq.sv
export SDC_FILE = $(FLOW_DIR)/eskora_seq.sdc

# the stock grid's top straps need a core of about 80 um
export DIE_AREA = 0 0 120 120
export CORE_AREA = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.6

# timing repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
