ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK_SRC := $(ROOT)/build/flow/drivers/src

export DESIGN_NAME = drivers
export DESIGN_NICKNAME = drivers
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_SRC)/drivers.v
export SDC_FILE = $(ROOT)/flow/drivers/constraint.sdc

include $(ROOT)/flow/library.mk

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.3
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# stages in order with their slots, then the platform's taps
export TAPCELL_TCL = $(BLOCK_SRC)/tapcell.tcl
export PRE_PDN_TCL = $(ROOT)/flow/pdn_rows_off.tcl
export POST_PDN_TCL = $(ROOT)/flow/pdn_rows_on.tcl
