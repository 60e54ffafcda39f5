ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK_SRC := $(ROOT)/build/flow/$(RING)/src

export DESIGN_NAME = $(RING)
export DESIGN_NICKNAME = $(RING)
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_SRC)/$(RING).v
export SDC_FILE = $(ROOT)/flow/rings/constraint.sdc

include $(ROOT)/flow/library.mk

# four R0 abr_dbl rows of 88.32 um, as long as the stage rows of abrisk/structures.py
export DIE_AREA = 0 0 100 54.4
export CORE_AREA = 5.52 5.44 93.84 48.96
export PLACE_DENSITY = 0.3
export GPL_ROUTABILITY_DRIVEN = 0

# the described netlist stays as it is: no tie, port or timing repair, no timing-driven placement
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export REMOVE_ABC_BUFFERS = 0
export PRE_FLOORPLAN_TCL = $(ROOT)/flow/rings/dont_touch.tcl

# stages in order with their slots, then the platform's taps
export TAPCELL_TCL = $(BLOCK_SRC)/tapcell.tcl
export PRE_PDN_TCL = $(ROOT)/flow/pdn_rows_off.tcl
export POST_PDN_TCL = $(ROOT)/flow/pdn_rows_on.tcl
