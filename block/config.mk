# fbdiv flow configuration

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(BLOCK_DIR)))

# Design
export DESIGN_NAME = fbdiv
export DESIGN_NICKNAME = fbdiv
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(BLOCK_DIR)/fbdiv.v
export SDC_FILE = $(BLOCK_DIR)/fbdiv.sdc

# Project views
# The site LEF goes first, because the cell LEF refers to DLSite.
# DL_CELLS comes from block/block.mk.
export ADDITIONAL_LEFS = $(PROJECT_DIR)/lef/dual_latch.lef $(foreach cell,$(DL_CELLS),$(PROJECT_DIR)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(PROJECT_DIR)/lib/dual_latch_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/lib/dual_latch_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/lib/dual_latch_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(foreach cell,$(DL_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)

# Time both corners
export CORNERS = slow typ

# Floorplan
# The core corner sits on the 0.48 um by 0.42 um track grid, so that the tracks
# from the die origin cross every cell's pins. The platform's power ring takes
# 16.5 um outside the core.
export ADDITIONAL_SITES = DLSite
export DIE_AREA = 0 0 120 124.74
export CORE_AREA = 19.2 22.68 100.8 105.84
export MAKE_TRACKS = $(BLOCK_DIR)/tracks.tcl

# The kit's decap cells break rule M1.b: fill with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Route
export OR_SEED = 1
