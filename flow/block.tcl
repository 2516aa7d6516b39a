# hc_block place and route
#
# openroad -exit flow/block.tcl, from the project root, with PDK_ROOT set.
# BLOCK_OUT names the output folder (default build/block).

proc fail {message} {
    puts stderr "block: $message"
    exit 1
}

proc need_file {path what} {
    if {![file isfile $path]} {
        fail "$what $path is missing"
    }
}

# Inputs
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block"}]
set netlist [expr {[info exists ::env(BLOCK_NETLIST)] ? $::env(BLOCK_NETLIST) : "flow/block.v"}]
set lef_folder [expr {[info exists ::env(BLOCK_LEF)] ? $::env(BLOCK_LEF) : "lef"}]
set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
need_file $tech_lef "technology LEF"
need_file $netlist "netlist"
need_file [file join $lef_folder hc_site.lef] "site LEF"
set cell_lefs [lsort [glob -nocomplain -directory $lef_folder hc_*.lef]]
foreach source [lsort [glob -nocomplain cells/hc_*.toml]] {
    need_file [file join $lef_folder [file rootname [file tail $source]].lef] "cell LEF"
}
file mkdir $out

# Read and link
read_lef $tech_lef
read_lef [file join $lef_folder hc_site.lef]
foreach lef $cell_lefs {
    if {[file tail $lef] ne "hc_site.lef"} {
        read_lef $lef
    }
}
read_verilog $netlist
link_design hc_block

# Floorplan on hc_site; the core corner sits on both track grids
set site_width 0.48
set row_height 5.46
set core_x [expr {10 * $site_width}]
set core_y $row_height
set core_sites 60
set core_rows 4
set core_right [expr {$core_x + $core_sites * $site_width}]
set core_top [expr {$core_y + $core_rows * $row_height}]
initialize_floorplan -site hc_site \
    -die_area [list 0 0 [expr {$core_right + $core_x}] [expr {$core_top + $core_y}]] \
    -core_area [list $core_x $core_y $core_right $core_top]

# Tracks of the row: Metal1 every 0.42 um from the row edge, Metal2 on the site centres
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42

# Taps at both ends of each row and at most 20 um apart
tapcell -distance 20 -tapcell_master hc_tap_1 -endcap_master hc_tap_1

# Place each DCVSL cell by hand between two inverters that drive it, so that its pins are reached with
# neighbours on both sides; row 1 is flipped (FS), row 2 is not
proc place_firm {row first_site names} {
    set orientation [expr {$row % 2 ? "MX" : "R0"}]
    set x [expr {$::core_x + $first_site * $::site_width}]
    set y [expr {$::core_y + $row * $::row_height}]
    foreach name $names {
        set instance [[ord::get_db_block] findInst $name]
        if {$instance eq "NULL"} {
            fail "instance $name is not in the netlist"
        }
        place_inst -name $name -location [list $x $y] -orientation $orientation -status FIRM
        set x [expr {$x + [ord::dbu_to_microns [[$instance getMaster] getWidth]]}]
    }
}
place_firm 1 12 {u2_0 u_dcao u2_1}

# Power: Metal1 rails that follow the rows, Metal4 straps that are the pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal4}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_stripe -grid grid -layer Metal4 -width 0.84 -pitch 9.6 -offset 3.0 -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# Pins, placement, fill
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6 -skip_initial_place
detailed_placement
filler_placement {hc_fill_4 hc_fill_2 hc_fill_1}
check_placement -verbose

# Route
set_routing_layers -signal Metal1-Metal5
global_route
file delete -force [file join $out route_drc.rpt]
detailed_route -output_drc [file join $out route_drc.rpt] -droute_end_iter 64
set report [file join $out route_drc.rpt]
if {[file exists $report] && [file size $report] > 0} {
    fail "the detailed router left violations (see $report)"
}
# Parasitics of the routed wires, for timing with the project's Liberty
if {![info exists ::env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set, so the parasitics rules of the platform cannot be found"
}
set rcx_rules [file join $::env(FLOW_HOME) platforms ihp-sg13g2 IHP_rcx_patterns.rules]
need_file $rcx_rules "parasitics rules"
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules
write_spef [file join $out hc_block.spef]

write_db [file join $out hc_block.odb]
write_def [file join $out hc_block.def]
write_verilog [file join $out hc_block.v]
puts "block: wrote [file join $out hc_block.odb]"
