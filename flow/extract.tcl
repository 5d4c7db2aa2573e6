# Routed phase generator check and extraction

read_db $::env(FINAL_ODB)
set block [ord::get_db_block]

# list the logic cells of the routed block with their connections
set routed {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  set pins {}
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} continue
    lappend pins "[[$iterm getMTerm] getName]=[$net getName]"
  }
  lappend routed "[$master getName] [$inst getName] [lsort $pins]"
}

# list the cells of the synthesised netlist the same way
set file [open $::env(NETLIST)]
set text [read $file]
close $file
set synthesised {}
foreach {all cell name body} [regexp -all -inline {(sg13g2_\w+) (\w+) \(([^;]*)\);} $text] {
  set pins {}
  foreach {all pin net} [regexp -all -inline {\.(\w+)\((\w+)\)} $body] {
    lappend pins "$pin=$net"
  }
  lappend synthesised "$cell $name [lsort $pins]"
}

# stop unless the flow kept every cell and connection
set routed [lsort $routed]
set synthesised [lsort $synthesised]
if {$routed ne $synthesised || [llength $routed] == 0} {
  puts "extract: the routed cells differ from the synthesised netlist"
  puts "routed: [join $routed "\n        "]"
  puts "synthesised: [join $synthesised "\n             "]"
  exit 1
}
puts "extract: the routed block holds the [llength $routed] synthesised cells with their nets"

# extract once with the kit's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

# scale R and C by 11 % up for the slow corner and down for the fast one
# (adjust_rc scales the extracted values, not the last adjusted ones)
adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
write_spef $::env(SPEF_DIR)/slow.spef
adjust_rc -res_factor 0.89 -cc_factor 0.89 -gndc_factor 0.89
write_spef $::env(SPEF_DIR)/fast.spef
puts "extract: wrote slow.spef and fast.spef"
