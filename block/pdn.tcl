# GLOBAL CONNECTIONS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDH

# VDD AND VSS
# Metal1 followpins joined by Metal4 stripes that stay clear of the shifter column.
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 0.84 -spacing 3.16 -pitch 28.0 -offset 4.0 -nets {VDD VSS}
add_pdn_connect -grid grid -layers {Metal1 Metal4}

# VDDH
# One Metal3 stripe crosses the upper half of each shifter's Metal2 bar, clear of the VDD via
# stacks on the middle rail, and a Metal4 stripe over the column joins them. pdngen sees no
# connection to the bars and would trim the stripes as floating, unless they are pins; the
# Via2 cuts onto the bars come from the block's own script after pdngen.
define_pdn_grid -name vddh -voltage_domains CORE -pins {Metal3 Metal4}
add_pdn_stripe -grid vddh -layer Metal3 -width 0.9 -pitch 6.72 -offset 4.2 -nets VDDH
add_pdn_stripe -grid vddh -layer Metal4 -width 0.84 -pitch 40.0 -offset 20.88 -nets VDDH
add_pdn_connect -grid vddh -layers {Metal3 Metal4}
