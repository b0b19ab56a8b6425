# ==============================================================================
# report.tcl    Routed timing of adc_ctrl at each kit corner
# ==============================================================================
set results $::env(FLOW_RESULTS)
set report  $::env(FLOW_REPORT)
set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules   $::env(PDK_ROOT)/sky130A/libs.tech/openlane

# ------------------------------------------------------------------ corners
# name  Liberty        extraction rules
set corners {
    tt      tt_025C_1v80   nom
    slow    ss_n40C_1v60   max
    fast    ff_n40C_1v95   min
}

set names {}
foreach {corner liberty rc} $corners {
    lappend names $corner
}
define_corners {*}$names
foreach {corner liberty rc} $corners {
    read_liberty -corner $corner $kit/sky130_fd_sc_hd__$liberty.lib
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------ parasitics
# One extraction for each RC corner, each read into its own timing corner
foreach {corner liberty rc} $corners {
    define_process_corner -ext_model_index 0 $rc
    extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.$rc.calibre
    write_spef $report/adc_ctrl_$rc.spef
}
foreach {corner liberty rc} $corners {
    read_spef -corner $corner $report/adc_ctrl_$rc.spef
}

# ------------------------------------------------------------------ report
set out [open $report/timing.txt.part w]
puts $out "# routed adc_ctrl, [file tail $results]/6_final.odb"

foreach {corner liberty rc} $corners {
    puts $out "corner $corner liberty $liberty rc $rc"
    puts $out [format "slack %s setup %.4f" $corner [worst_slack -max -corner $corner]]
    puts $out [format "slack %s hold %.4f" $corner [worst_slack -min -corner $corner]]
}

set period [get_property [get_clocks clk] period]

# Latest arrival at each output less its launching clock edge, and the
# output's 20-80 % slew. These feed the co-simulation bridges, so they are
# taken without the on-chip variation derate.
unset_timing_derate
foreach port [get_ports -filter "direction == output"] {
    set name [get_full_name $port]
    foreach {corner liberty rc} $corners {
        sta::redirect_string_begin
        report_slews -corner $corner -digits 4 $port
        set slews [sta::redirect_string_end]
        if {![regexp {\^ [0-9.]+:([0-9.]+) v [0-9.]+:([0-9.]+)} $slews -> rise_slew fall_slew]} {
            error "no slew at $name for $corner: $slews"
        }
        foreach edge {rise fall} slew [list $rise_slew $fall_slew] {
            set ends [find_timing_paths -${edge}_to $port -path_delay max \
                          -corner $corner -group_path_count 1]
            if {[llength $ends] != 1} {
                error "no $edge path to $name at $corner"
            }
            set path [[lindex $ends 0] path]
            if {![regexp { clk ([v^]) clk_src } [[$path start_path] tag] -> mark]} {
                error "no launching edge for $name at $corner"
            }
            set launch [expr {$mark eq "v" ? $period / 2.0 : 0.0}]
            set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
            puts $out [format "output %s %s %s %.4f %.4f" $corner $name $edge \
                           [expr {$arrival - $launch}] $slew]
        }
    }
}

# ------------------------------------------------------------------ checks
puts $out "checks begin"
close $out
sta::redirect_string_begin
check_setup -verbose
set text [sta::redirect_string_end]
set out [open $report/timing.txt.part a]
puts -nonewline $out $text
puts $out "checks end"
close $out
file rename -force $report/timing.txt.part $report/timing.txt
