# make runs in $(FLOW_HOME), so every path is taken from this file's own folder
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
STILT_ROOT := $(patsubst %/,%,$(dir $(BLOCK_DIR)))
STILT_CELLS := iso_and_x1 lsdn_x1 lsup_ccm_x1 lsup_xc_x1

export DESIGN_NAME = stilt_block
export DESIGN_NICKNAME = stilt_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/stilt_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# STILT cells
export ADDITIONAL_SITES = CoreSiteDH
export ADDITIONAL_LEFS = $(STILT_ROOT)/build/lef/stilt_site.lef $(STILT_CELLS:%=$(STILT_ROOT)/build/lef/%.lef)
export ADDITIONAL_LIBS = $(STILT_ROOT)/lib/stilt_typ_1p2V_3p3V_25C.lib
export ADDITIONAL_GDS = $(STILT_CELLS:%=$(STILT_ROOT)/build/gds/%.gds)

# the platform builds LIB_FILES from ADDITIONAL_TYP_LIBS and never reads ADDITIONAL_LIBS
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# dont_use for synthesis and the resizer, dont_touch from the floorplan on
export DONT_USE_CELLS += $(STILT_CELLS)
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# two instances of each STILT cell fixed under the stripes before the grid is drawn, at the
# positions that make block writes first
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/fixed_cells.tcl
export STILT_FIXED_CELLS = $(STILT_ROOT)/build/block-place/fixed_cells.tcl

# geometry
export DIE_AREA = 0 0 152.64 151.2
export CORE_AREA = 25.92 26.46 126.72 124.74
export PLACE_DENSITY = 0.40

# power, tracks and global routing
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export MAKE_TRACKS = $(BLOCK_DIR)/tracks.tcl
export FASTROUTE_TCL = $(BLOCK_DIR)/fastroute.tcl

# pins on the top and bottom edges only, so that no pin meets the ends of the Metal3 VDDH stripes
export IO_PLACER_H = Metal5
export IO_PLACER_V = Metal2
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# runs
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 3 ? n : 3 )))
export OR_SEED = 17

# IR drop and connectivity of both supplies in the final report
export PWR_NETS_VOLTAGES = VDD 1.2 VDDH 3.3
