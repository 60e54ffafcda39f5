# resizing, buffering and buffer removal would leave the netlist of the description, which lvs compares
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
