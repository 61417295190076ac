# Power grid of the logic stripe

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# Make the rails at the stripe's ends its pins
define_pdn_grid -name stripe -voltage_domains CORE -pins TopMetal2

# Follow the rows on Metal1
add_pdn_stripe -grid stripe -layer Metal1 -width 0.44 -followpins

# Draw a VDD and a VSS strap, mirrored about the core's centre
set core [ord::get_db_core]
set core_width [ord::dbu_to_microns [$core dx]]
set core_height [ord::dbu_to_microns [$core dy]]
set strap_width 2.2
set strap_offset 4.0
set strap_pitch [expr {2 * $core_width}]
add_pdn_stripe -grid stripe -layer TopMetal1 -nets VDD -width $strap_width \
    -pitch $strap_pitch -offset $strap_offset
add_pdn_stripe -grid stripe -layer TopMetal1 -nets VSS -width $strap_width \
    -pitch $strap_pitch -offset [expr {$core_width - $strap_offset}]

# Lay a VSS and VDD rail pair at each end, out to the die's sides, so that
# the rails of neighbouring columns join when the stripes abut. pdngen puts
# a stripe's centre line at its offset.
set rail_width 2.0
set rail_spacing 2.0
set rail_pair [expr {2 * $rail_width + $rail_spacing}]
add_pdn_stripe -grid stripe -layer TopMetal2 -width $rail_width -spacing $rail_spacing \
    -pitch [expr {$core_height - $rail_pair}] -offset [expr {$rail_width / 2}] -extend_to_boundary

add_pdn_connect -grid stripe -layers {Metal1 TopMetal1}
add_pdn_connect -grid stripe -layers {TopMetal1 TopMetal2}
