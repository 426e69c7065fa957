set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set scripts {
    tests/measure_test.tcl
    tests/verilog_models.tcl
    tests/schematic_reset.tcl
    tests/extracted_balance.tcl
    tests/poly_contacts_test.tcl
    tests/pin_loads_test.tcl
    tests/pair_pins_test.tcl
    tests/tree_check_test.tcl
    tests/pin_access_test.tcl
}

# RUN
# A script that crashes, exits non-zero or gives no summary line counts as failed.
set passed 0
set failed 0
set broken {}
foreach script $scripts {
    set name [file rootname [file tail $script]]
    puts "== $script"
    set status [catch {exec tclsh $script 2>@1} output options]
    puts $output
    set summary [regexp -all -inline -line "^$name: (\[0-9\]+) passed, (\[0-9\]+) failed$" $output]
    if {[llength $summary] != 3} {
        lappend broken "$script gave no single summary line"
        incr failed
        continue
    }
    lassign $summary -> script_passed script_failed
    incr passed $script_passed
    incr failed $script_failed
    if {$status != 0 && $script_failed == 0} {
        lappend broken "$script exited non-zero with no failed case"
        incr failed
    }
}

# SUMMARY
foreach line $broken {
    puts "broken: $line"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
