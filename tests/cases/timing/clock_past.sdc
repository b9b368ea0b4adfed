# PC transition just past the 50 ns that every PC pin's tables cover
set_clock_transition 50.01 [all_clocks]
