# Pin access of every library cell
#
# openroad -exit -no_init flow/pin_access.tcl, from the project root, with PDK_ROOT set.
# ACCESS_LEF names the LEF folder (default lef), ACCESS_ORIENT the orientation, N or FS, and
# ACCESS_OUT the folder of the netlist and the report (default build/access/ORIENT).

proc fail {message} {
    puts stderr "access: $message"
    exit 1
}

# Inputs
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set lef_folder [expr {[info exists ::env(ACCESS_LEF)] ? $::env(ACCESS_LEF) : "lef"}]
set orient [expr {[info exists ::env(ACCESS_ORIENT)] ? $::env(ACCESS_ORIENT) : "N"}]
if {$orient ni {N FS}} {
    fail "ACCESS_ORIENT is $orient, not N or FS"
}
set out [expr {[info exists ::env(ACCESS_OUT)] ? $::env(ACCESS_OUT) : "build/access/$orient"}]
set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
foreach path [list $tech_lef [file join $lef_folder hc_site.lef]] {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
}
file mkdir $out

read_lef $tech_lef
read_lef [file join $lef_folder hc_site.lef]
set cell_lefs [lsort [glob -nocomplain -directory $lef_folder hc_*.lef]]
foreach lef $cell_lefs {
    if {[file tail $lef] ne "hc_site.lef"} {
        read_lef $lef
    }
}

# Write a netlist with one instance of each cell that has signal pins, each pin on a net of its own
set cells {}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        set pins {}
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] eq "SIGNAL"} {
                lappend pins [$mterm getName]
            }
        }
        if {[llength $pins] > 0} {
            lappend cells [list [$master getName] $pins [$master getWidth]]
        }
    }
}
if {[llength $cells] == 0} {
    fail "no cell with signal pins in $lef_folder"
}
set cells [lsort -index 0 $cells]
set netlist [file join $out access.v]
set file [open $netlist w]
puts $file "module access_top ();"
foreach cell $cells {
    lassign $cell name pins
    set connections {}
    foreach pin $pins {
        puts $file "  wire ${name}_$pin;"
        lappend connections ".$pin\(${name}_$pin\)"
    }
    puts $file "  $name u_$name ([join $connections {, }]);"
}
puts $file "endmodule"
close $file
read_verilog $netlist
link_design access_top

# Place the cells in one row, four sites apart; rows alternate N and FS
set site_width 0.48
set row_height 5.46
set width 0
foreach cell $cells {
    set width [expr {$width + [ord::dbu_to_microns [lindex $cell 2]] + 4 * $site_width}]
}
set sites [expr {int(ceil($width / $site_width)) + 4}]
set core_right [expr {(4 + $sites) * $site_width}]
initialize_floorplan -site hc_site -die_area [list 0 0 [expr {$core_right + 4 * $site_width}] [expr {4 * $row_height}]] \
    -core_area [list [expr {4 * $site_width}] $row_height $core_right [expr {3 * $row_height}]]
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
set y [expr {$orient eq "N" ? $row_height : 2 * $row_height}]
set x [expr {6 * $site_width}]
foreach cell $cells {
    lassign $cell name pins master_width
    place_inst -name u_$name -location [list $x $y] -orientation [expr {$orient eq "N" ? "R0" : "MX"}] -status FIRM
    set x [expr {$x + [ord::dbu_to_microns $master_width] + 4 * $site_width}]
}

# Count the access points of each pin
set_routing_layers -signal Metal1-Metal3
pin_access
set counts [dict create]
foreach point [[ord::get_db_block] getAccessPoints] {
    set mterm [[$point getMPin] getMTerm]
    dict incr counts "[[$mterm getMaster] getName] [$mterm getName]"
}
set report [file join $out access.txt]
set file [open $report w]
foreach cell $cells {
    lassign $cell name pins
    foreach pin $pins {
        set key "$name $pin"
        puts $file "access $orient $key [expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}]"
    }
}
close $file
puts "access: wrote $report"
