# Phase generator timing at one corner

set corner $::env(CORNER)
set cut $::env(CUT)
set library [file rootname [file tail $::env(LIBERTY)]]

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design phasegen

# OpenSTA breaks each combinational loop at an arc of its own choosing, gives
# that arc no delay and ignores set_disable_timing while choosing, so here it
# dropped the set and reset arcs of latch a. Cut the netlist at wires instead,
# at each latch input and at one side of every cross-coupled pair. The two
# cut sets differ in that side, and between them they time every edge of
# every latch node.
set gates {u_a_set B u_a_reset B u_run_set B u_b_set B u_b_set C u_b_reset B}
set cuts [concat $gates {u_master_set B}]
if {$cut == 1} {
  lappend cuts u_a_n B u_b_n B u_master_n A u_run_n A
} else {
  lappend cuts u_a B u_b B u_master B u_run B
}

# move each cut pin to a net of its own and put a stand-in of the same cell
# on the routed net, so the net keeps its load
set standins {}
foreach {inst pin} $cuts {
  set net [get_name [get_nets -of_objects [get_pins $inst/$pin]]]
  set cell [get_name [get_lib_cells -of_objects [get_cells $inst]]]
  set standin cut_${inst}_$pin
  disconnect_pin $net $inst/$pin
  make_net $standin
  connect_pin $standin $inst/$pin
  make_instance $standin $library/$cell
  connect_pin $net $standin/$pin
  lappend standins $inst $pin $standin
}
puts "timing: $corner, cut set $cut, [expr {[llength $standins] / 3}] wires cut"

# rename each cut pin to its stand-in in a copy of the parasitics
set file [open $::env(SPEF)]
set text [read $file]
close $file
set index {}
foreach {all number name} [regexp -all -inline -line {^\*(\d+) (\S+)$} $text] {
  dict set index $name $number
  set last $number
}
set names ""
foreach {inst pin standin} $standins {
  incr last
  set number [dict get $index $inst]
  if {[regsub -all "\\*$number:$pin\(\?=\\s\)" $text "*$last:$pin" text] == 0} {
    error "timing: $inst:$pin is not in $::env(SPEF)"
  }
  append names "*$last $standin\n"
}
if {[regsub {\n\n\*PORTS} $text "\n$names\n*PORTS" text] != 1} {
  error "timing: no *PORTS section in $::env(SPEF)"
}
set spef $::env(WORK)/${corner}_cut$cut.spef
set file [open $spef w]
puts -nonewline $file $text
close $file
read_spef $spef

# keep the undriven cut pins out of the slews
foreach {inst pin standin} $standins {
  set_disable_timing -from $pin -to Y [get_cells $inst]
}

read_sdc $::env(SDC)

# Check each latch input against the gate that opens the latch when A rises,
# for setup to the opening edge and for hold from the closing edge, so a race
# at a clock edge shows as a hold miss. The SDC times clk and rst_n to a and
# b. Not timed are rst_n into the first synchroniser latch, which is
# asynchronous by design, and paths through an open latch, which the setup
# checks leave hundreds of ns against.
foreach {inst pin} $gates {
  set data cut_${inst}_$pin/$pin
  set_data_check -rise_from $inst/A -to $data -setup 0
  set_data_check -fall_from $inst/A -to $data -hold 0
}

# Data checks are zero-cycle for setup and a cycle back for hold. Move every
# hold check onto the edge that launches the data, and give the latches that
# open on the rising edge the next rising edge for setup.
foreach {inst pin} $gates {
  set data cut_${inst}_$pin/$pin
  set_multicycle_path -hold -1 -through [get_pins $data]
  set_false_path -from [get_ports rst_n] -through [get_pins $data]
}
set_multicycle_path -setup 1 -through [get_pins {cut_u_a_set_B/B cut_u_a_reset_B/B cut_u_run_set_B/B}]

# report the setup and every check
check_setup -verbose
report_checks -path_delay max -group_path_count 100 -format end -digits 4
report_checks -path_delay min -group_path_count 100 -format end -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4

# stop if a loop is left
set loops 0
foreach pin [get_pins *] {
  foreach vertex [sta::Pin_vertices $pin] {
    if {$vertex eq "NULL"} continue
    set edges [$vertex out_edge_iterator]
    while {[$edges has_next]} {
      if {[[$edges next] is_disabled_loop]} { incr loops }
    }
  }
}
if {$loops != 0} {
  error "timing: $loops arcs still cut as loops"
}

# print the worst slack of each check and edge
proc report_worst {name endpoint args} {
  foreach edge {rise fall} {
    foreach {delay check} {max setup min hold} {
      set paths [find_timing_paths -path_delay $delay {*}$args -${edge}_to $endpoint]
      if {[llength $paths] > 0} {
        set slack [get_property [lindex $paths 0] slack]
        puts "check $::corner $::cut $name $edge $check [format %.4f $slack]"
      }
    }
  }
}
foreach output {a b} {
  foreach input {clk rst_n} {
    report_worst $input>$output $output -from [get_ports $input]
  }
}
foreach {inst pin} $gates {
  report_worst $inst/$pin cut_${inst}_$pin/$pin
}
