# load on y just past its driver's max_capacitance of 0.02 pF
set_load 0.0201 [get_ports y]
