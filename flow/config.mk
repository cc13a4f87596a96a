# Ruflex step decoder in the stock ORFS flow, ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = ruflex_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ruflex_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/ruflex_decoder.sdc

# The platform would read the period from the SDC with a shell call every
# time the variable is expanded, which costs about a minute per make.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Tools and work folders
# The installed tools are on the path, not under $(FLOW_HOME)/../tools.
YOSYS_ON_PATH := $(shell command -v yosys)
OPENROAD_ON_PATH := $(shell command -v openroad)
OPENSTA_ON_PATH := $(shell command -v sta)
export YOSYS_EXE ?= $(YOSYS_ON_PATH)
export OPENROAD_EXE ?= $(OPENROAD_ON_PATH)
export OPENSTA_EXE ?= $(OPENSTA_ON_PATH)
export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export NUM_CORES ?= 4

# abc hangs when TMPDIR is a long path
export TMPDIR := /tmp

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um with 20 um around it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Clock tree
# Liberty limits fanout to 8, the tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells in the fill break detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
