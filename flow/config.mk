# Ruflex step decoder in the stock ORFS flow, ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = ruflex_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ruflex_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/ruflex_decoder.sdc

# We set the period here because the platform otherwise reads it from the SDC
# with a shell call at every expansion, which adds about a minute to each make.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Tools and work folders
# The tools are installed on the path, not under $(FLOW_HOME)/../tools.
YOSYS_ON_PATH := $(shell command -v yosys)
OPENROAD_ON_PATH := $(shell command -v openroad)
OPENSTA_ON_PATH := $(shell command -v sta)
export YOSYS_EXE ?= $(YOSYS_ON_PATH)
export OPENROAD_EXE ?= $(OPENROAD_ON_PATH)
export OPENSTA_EXE ?= $(OPENSTA_ON_PATH)
export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export NUM_CORES = 4

# abc hangs when TMPDIR is a long path
export TMPDIR := /tmp

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um and 20 um around it. The core
# snaps inwards to the site grid, to 20.16 22.68 124.8 124.74.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125
export PLACE_DENSITY = 0.5

# Clock tree
# The Liberty fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
