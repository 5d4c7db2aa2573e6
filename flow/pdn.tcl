# Power grid of the phase generator

# connect the kit's rails
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# join the Metal1 rows with Metal4 straps, which are the block's supply pins
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {10.08} -offset {2.0}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
