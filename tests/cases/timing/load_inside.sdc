# load on y just inside its driver's max_capacitance of 0.02 pF
set_load 0.0199 [get_ports y]
