# a ring has no clock; the port sees a small pad-side load
set_load 0.005 [get_ports out]
