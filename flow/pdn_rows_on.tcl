set block [ord::get_db_block]
foreach one $::abr_rows {
    lassign $one name site corner orient direction count spacing
    odb::dbRow_create $block $name $site {*}$corner $orient $direction $count $spacing
}
utl::info FLW 903 "[llength $::abr_rows] abr_dbl rows laid again after the power grid"
