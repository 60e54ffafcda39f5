ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK_SRC := $(ROOT)/build/flow/dense/src
DENSE := abr_fa_cmc_k4p5_k9p5

export DESIGN_NAME = dense
export DESIGN_NICKNAME = dense
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_SRC)/dense.v
export SDC_FILE = $(ROOT)/flow/dense/constraint.sdc

include $(ROOT)/flow/library.mk

# the dense point's views, built from sources by make block BLOCK=dense; its Liberty takes the library's name,
# so OpenSTA warns that abr__tt_025C_1v80 already exists and reads its cell all the same
export ADDITIONAL_LEFS += $(ROOT)/build/dense/lef/$(DENSE).lef
export ADDITIONAL_GDS += $(ROOT)/build/dense/gds/$(DENSE).gds
export ADDITIONAL_LIBS += $(ROOT)/build/dense/lib/abr__tt_025C_1v80.lib

# the die of the driver block
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.3
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# the described netlist stays as it is
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export REMOVE_ABC_BUFFERS = 0
export PRE_FLOORPLAN_TCL = $(ROOT)/flow/dense/dont_touch.tcl

# stages in order with their slots, then the platform's taps
export TAPCELL_TCL = $(BLOCK_SRC)/tapcell.tcl
export PRE_PDN_TCL = $(ROOT)/flow/pdn_rows_off.tcl
export POST_PDN_TCL = $(ROOT)/flow/pdn_rows_on.tcl
