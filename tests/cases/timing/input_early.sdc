# static inputs that may change as early as the middle of the phase-0 gates' evaluate
set_input_delay -clock PC2 -min -50 [all_inputs -no_clocks]
