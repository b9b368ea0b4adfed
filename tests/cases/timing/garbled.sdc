# a command that OpenSTA does not know
set_clock_ramp 15 [all_clocks]
