# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow configuration of the driver bank
# ----------------------------------------------------------------------------

BLOCK_HOME := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT    := $(abspath $(BLOCK_HOME)/..)
SLICES     := inv_1 inv_4 buf_2 clkbuf_8 pninv_1 pninv_2 inv_2 inv_8 buf_4 clkbuf_16

export DESIGN_NAME     = lekvane_select_bank
export DESIGN_NICKNAME = select_bank
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BLOCK_HOME)/select_bank.v
export SDC_FILE      = $(BLOCK_HOME)/constraint.sdc

# Slice views
export ADDITIONAL_LEFS = $(foreach slice,$(SLICES),$(PROJECT)/lef/lekvane__$(slice).lef)
export ADDITIONAL_LIBS = $(PROJECT)/lib/lekvane__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach slice,$(SLICES),$(PROJECT)/build/gds/lekvane__$(slice).gds)

export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/dont_touch.tcl

# Floorplan
export DIE_AREA   = 0 0 60 60
export CORE_AREA  = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4
