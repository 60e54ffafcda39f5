# the pdngen of OpenROAD 26Q2 takes the followpin pitch of the abr_dbl rows and puts VDD on every second VGND
# rail, so these rows are set aside while the grid is built and laid again after it
set ::abr_rows {}
foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] eq "abr_dbl"} {
        lappend ::abr_rows [list [$row getName] [$row getSite] [$row getOrigin] [$row getOrient] \
            [$row getDirection] [$row getSiteCount] [$row getSpacing]]
        odb::dbRow_destroy $row
    }
}
