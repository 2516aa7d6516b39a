# hc_block timing with the project's Liberty
#
# sta -exit flow/sta.tcl, from the project root. BLOCK_OUT names the block folder,
# BLOCK_LIBERTY the Liberty file and BLOCK_NO_LIBERTY the cells that have no Liberty yet.

proc fail {message} {
    puts stderr "sta: $message"
    exit 1
}

set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "build/block"}]
set liberty [expr {[info exists ::env(BLOCK_LIBERTY)] ? $::env(BLOCK_LIBERTY) : "build/lib/hullcheck_tt.lib"}]
foreach path [list $liberty [file join $out hc_block.v] [file join $out hc_block.spef] flow/block.sdc] {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
}

read_liberty $liberty
read_verilog [file join $out hc_block.v]
link_design hc_block

# Name each black box; only a cell that has no Liberty yet may be one
set waiting [expr {[info exists ::env(BLOCK_NO_LIBERTY)] ? $::env(BLOCK_NO_LIBERTY) : ""}]
foreach instance [get_cells *] {
    set master [get_property $instance ref_name]
    if {[llength [get_lib_cells -quiet */$master]] == 0} {
        if {$master ni $waiting} {
            fail "[get_full_name $instance] ($master) has no Liberty cell"
        }
        puts "sta: [get_full_name $instance] ($master) is a black box until its Liberty exists; its paths are not timed"
    }
}
read_spef [file join $out hc_block.spef]
read_sdc flow/block.sdc

report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_parasitic_annotation
