# static inputs that may still change while the phase-0 gates evaluate
set_input_delay -clock PC2 -max 62.5 [all_inputs -no_clocks]
