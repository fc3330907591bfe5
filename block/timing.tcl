# marrow_block slack at each corner

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# worst setup and hold slack
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    puts [format "slack %s setup %.3f hold %.3f" $corner $setup $hold]
}

# slowest path through each input pin of the row cells, with the slew and load of every pin
set row_cells [get_cells -filter "ref_name =~ ma_*" *]
set inputs [get_pins -of_objects $row_cells -filter "direction == input"]
set names [lsort -unique [lmap pin $inputs {get_property $pin name}]]
foreach corner $::env(CORNERS) {
    foreach name $names {
        report_checks -path_delay max -corner $corner \
            -through [get_pins -of_objects $row_cells -filter "name == $name"] \
            -fields {slew cap input_pins} -digits 5
    }
}

# Derate every ma_ cell late by its cross-corner ratio at the ss corners, where
# fs or sf is slower for pass-transistor arcs than the locked corner, and give
# the slack again.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {config cell cross} {
    source [file join $root char $file.tcl]
}
set references [lsort -unique [lmap instance $row_cells {get_property $instance ref_name}]]
foreach corner $::env(CORNERS) {
    set applied {}
    foreach reference $references {
        set derate [cross_derate::derate [cell_logic::load $root $reference] $corner]
        if {$derate eq ""} {
            continue
        }
        set_timing_derate -late -cell_delay $derate [get_cells -filter "ref_name == $reference" *]
        lappend applied "$reference [format %.2f $derate]"
    }
    if {![llength $applied]} {
        continue
    }
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    puts [format "derated %s setup %.3f hold %.3f (%s)" $corner $setup $hold [join $applied {, }]]
    unset_timing_derate
}
