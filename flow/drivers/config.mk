ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK_SRC := $(ROOT)/build/flow/drivers/src

export DESIGN_NAME = drivers
export DESIGN_NICKNAME = drivers
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_SRC)/drivers.v
export SDC_FILE = $(ROOT)/flow/drivers/constraint.sdc

# library views; the site comes before the cells that use it
export ADDITIONAL_LEFS = $(ROOT)/lef/abr_site.lef $(ROOT)/lef/abr_inv_1.lef $(ROOT)/lef/abr_inv_4.lef $(ROOT)/lef/abr_clkbuf_8.lef $(ROOT)/lef/abr_fa_cmc_1.lef
export ADDITIONAL_GDS = $(ROOT)/build/gds/abr_inv_1.gds $(ROOT)/build/gds/abr_inv_4.gds $(ROOT)/build/gds/abr_clkbuf_8.gds $(ROOT)/build/gds/abr_fa_cmc_1.gds
export ADDITIONAL_LIBS = $(ROOT)/lib/abr__tt_025C_1v80.lib
export ADDITIONAL_SITES = abr_dbl

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.3
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# stages in order with their slots, then the platform's taps
export TAPCELL_TCL = $(BLOCK_SRC)/tapcell.tcl
export PRE_PDN_TCL = $(ROOT)/flow/pdn_rows_off.tcl
export POST_PDN_TCL = $(ROOT)/flow/pdn_rows_on.tcl
