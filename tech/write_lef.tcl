# run as: CELL=... GDS=... SPICE=... OUT=... magic -dnull -noconsole -rcfile sky130A.magicrc tech/write_lef.tcl
set cell $env(CELL)

gds readonly true
gds read $env(GDS)
load $cell

# ports in the schematic's order
set handle [open $env(SPICE)]
set text [read $handle]
close $handle
if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
    puts stderr "write_lef: no .subckt $cell in $env(SPICE)"
    exit 1
}
port makeall
readspice $env(SPICE)
foreach name $ports {
    if {![port $name exists]} {
        puts stderr "write_lef: port $name has no label in $env(GDS)"
        exit 1
    }
    switch -regexp -- $name {
        {^(VPWR|VPB)$} { port $name use power; port $name class inout }
        {^(VGND|VNB)$} { port $name use ground; port $name class inout }
        {^(Y|X|SUM|SUM_N|COUT|COUT_N)$} { port $name use signal; port $name class output }
        default { port $name use signal; port $name class input }
    }
}
port VPWR shape abutment
port VGND shape abutment

property LEFclass CORE
property LEFsite abr_dbl
property LEFsymmetry "X Y"
# one label of a net becomes its pin, and the rest of the net goes into OBS
lef write $env(OUT) -pinonly -toplayer
quit -noprompt
