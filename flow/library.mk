# library views for every block; the site comes before the cells that use it
ABR_CELLS := abr_inv_1 abr_inv_4 abr_clkbuf_8 abr_fa_cmc_1
export ADDITIONAL_LEFS = $(ROOT)/lef/abr_site.lef $(ABR_CELLS:%=$(ROOT)/lef/%.lef)
export ADDITIONAL_GDS = $(ABR_CELLS:%=$(ROOT)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(ROOT)/lib/abr__tt_025C_1v80.lib
export ADDITIONAL_SITES = abr_dbl
