# Timing constraints of the first block

set phase 25.0
set phases 4

# Each clock edge is the 50 % point of its PC ramp, so every phase starts half
# a phase before its own clock's edge.
for {set index 0} {$index < $phases} {incr index} {
  create_clock -name PC$index -period [expr {$phases * $phase}] \
    -waveform [list [expr {$index * $phase}] [expr {($index + 2) * $phase}]] [get_ports PC$index]
}

# 20 to 80 % transition of a straight ramp of one phase
set_clock_transition [expr {0.6 * $phase}] [all_clocks]

# Static inputs may change only in phase 3, while the phase-0 gates that read
# them wait.
set static_inputs [all_inputs -no_clocks]
set_input_delay -clock PC2 -min [expr {0.5 * $phase}] $static_inputs
set_input_delay -clock PC2 -max [expr {1.5 * $phase}] $static_inputs

# Each output is read outside the block by a dual-rail gate on the phase after
# its driver's. That gate's setup and hold are taken as the largest of any
# dual-rail input in either library, so a cell that needs more must raise them.
set reader_setup 5.0
set reader_hold 25.0
foreach port [all_outputs] {
  set name [get_full_name $port]
  set drivers {}
  foreach start [get_fanin -to $port -startpoints_only -flat] {
    if {![get_property $start is_register_clock]} {
      error "output $name is driven through static logic from [get_full_name $start]"
    }
    foreach clock [get_property $start clocks] {
      lappend drivers [get_name $clock]
    }
  }
  set drivers [lsort -unique $drivers]
  if {[llength $drivers] != 1 || ![regexp {^PC([0-9]+)$} [lindex $drivers 0] -> index]} {
    error "output $name is driven from clocks {$drivers}, not by one dual-rail gate"
  }
  set reader PC[expr {($index + 1) % $phases}]
  set_output_delay -clock $reader -max $reader_setup $port
  set_output_delay -clock $reader -min [expr {-$reader_hold}] $port
}
