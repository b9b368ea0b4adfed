# Place and route the first block

source $::env(ROW_TCL)
set top $::env(TOP)
set out $::env(OUT_DIR)
set utilization 0.55
set place_density 0.75
set strap_width 1.6
set io_space $row(height)
set_thread_count $::env(THREADS)

# start each step with its name and the seconds since the flow began
set began [clock milliseconds]
proc step {name} {
  puts [format "== flow %s at %.1f s" $name [expr {([clock milliseconds] - $::began) / 1000.0}]]
}

proc snap {value grid} {
  return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# area in um2 of every instance, or of one master's
proc instance_area {{only ""}} {
  set area 0.0
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {$only eq "" || [$master getName] eq $only} {
      set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
    }
  }
  return $area
}

proc text_of {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# read the kit's technology, the site and the cells
step read
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog $::env(NETLIST)
link_design $top

# size a square core of whole rows and sites for the wanted utilization
step floorplan
set area [instance_area]
set rows [expr {max(1, round(sqrt($area / $utilization) / $row(height)))}]
set width [snap [expr {$area / $utilization / ($rows * $row(height))}] $row(site_width)]
set margin_x [snap $io_space $row(site_width)]
set margin_y [snap $io_space $row(height)]
set core_x1 [expr {$margin_x + $width}]
set core_y1 [expr {$margin_y + $rows * $row(height)}]
initialize_floorplan -site $row(site) \
  -die_area [list 0 0 [expr {$core_x1 + $margin_x}] [expr {$core_y1 + $margin_y}]] \
  -core_area [list $margin_x $margin_y $core_x1 $core_y1]
puts [format "core %.2f by %.2f um in %d rows, cells %.2f um2, utilization %.3f" \
  $width [expr {$rows * $row(height)}] $rows $area [expr {$area / ($width * $rows * $row(height))}]]

# tracks of the technology LEF, with met1 on the template's grid
make_tracks
make_tracks met1 -x_offset $row(met1_offset) -x_pitch $row(met1_pitch) \
  -y_offset $row(met1_offset) -y_pitch $row(met1_pitch)

# A tap ends every row, since tapcell puts its first tap one distance in and
# a narrow core would get none. Inside a row the taps alternate with the next
# row's, which shares a well, so keep a row height inside the latch-up distance.
step taps
tapcell -tapcell_master umt_tap_1 -endcap_master umt_tap_1 -distance [expr {$row(tap_spacing) - $row(height)}]
set taps [llength [lsearch -all [lmap inst [[ord::get_db_block] getInsts] {[$inst getMaster] getName}] umt_tap_1]]
puts [format "taps %d, utilization with taps %.3f" $taps [expr {[instance_area] / ($width * $rows * $row(height))}]]

# rails on met1 and straps on met4, with the supply pins on the straps
step power
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width $row(rail_width) -followpins
set met4_pitch [expr {[[[ord::get_db_tech] findLayer met4] getPitch] / 1000.0}]
set strap_pitch [expr {floor($width / 2 / $met4_pitch) * $met4_pitch}]
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch -offset [expr {$strap_pitch / 4}]
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# place the pins and the cells
step place
place_pins -hor_layers met3 -ver_layers met2

# Place on one thread, because with eight the Nesterov iterations on a block
# this small took 31 s against well under a second on one or two.
set_thread_count 1
global_placement -density $place_density
set_thread_count $::env(THREADS)
detailed_placement
check_placement

# route with no buffer, resizing or clock tree on any net
step route
set_routing_layers -signal met1-met5
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 1
set left [llength [regexp -all -inline {violation type} [text_of $out/route_drc.rpt]]]
if {$left > 0} {
  puts "detailed routing left $left violations, see $out/route_drc.rpt"
  exit 1
}

# The kit's antenna ratios are in its technology LEF and signoff does not judge them.
step antennas
set antenna_nets [check_antennas -report_file $out/antenna.rpt]
if {$antenna_nets != 0} {
  puts "$antenna_nets nets break the antenna rules, see $out/antenna.rpt"
  exit 1
}

# fill every gap, since a one-site gap breaks the nwell spacing
step fill
filler_placement umt_fill_1
check_placement

step write
write_db $out/$top.odb
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.v

# hold the routed netlist to the source's cells, with taps and fill added
step "cell set"
if {[catch {exec $::env(PYTHON) -m umtuck.cellset $::env(NETLIST) $out/$top.v \
      --physical umt_tap_1 --physical umt_fill_1 \
      --supply VPWR=VPWR --supply VPB=VPWR --supply VGND=VGND --supply VNB=VGND} result]} {
  puts $result
  exit 1
}
puts $result
step done
