# the four power clocks with no input or output delay
for {set index 0} {$index < 4} {incr index} {
  create_clock -name PC$index -period 100 -waveform [list [expr {$index * 25}] [expr {$index * 25 + 50}]] \
    [get_ports PC$index]
}
set_clock_transition 15 [all_clocks]
