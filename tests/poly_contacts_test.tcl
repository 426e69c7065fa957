set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests tally.tcl]
set run [file join $root build tests poly_contacts]
set tool [file join $root tools poly_contacts.py]
set cells {minrail_pfal_buf_1 minrail_pfal_xor2_1 minrail_pfal_and2_1 minrail_vpcdrv_2}

# CASES
# name, expected exit status, text the output must hold
set cases {
    spacing_0v110 0 {every poly licon is 0.11 um or more}
    spacing_0v105 1 {is 0.105 um from psdm}
    overlap 1 {is 0.000 um from psdm}
    diffusion 0 {every poly licon is 0.11 um or more}
}

proc python {} {
    global env
    if {[info exists env(PYTHON_EXE)]} {
        return $env(PYTHON_EXE)
    }
    return python3
}

proc check {args} {
    global tool
    return [run_command [list [python] $tool {*}$args]]
}

file delete -force $run
file mkdir $run

# OWN CASES
foreach {name expected text} $cases {
    set gds [file join $run $name.gds]
    if {[catch {exec [python] [file join $root tests write_gds.py] \
            [file join $root tests cases poly_contacts_$name.txt] $gds 2>@1} message]} {
        report $name 0 "cannot write the case: $message"
        continue
    }
    lassign [check $gds] status output
    report $name [expr {$status == $expected && [string first $text $output] >= 0}] \
        "exit $status, expected $expected: $output"
}

# MISSING AND GARBLED INPUT
foreach {name path} [list missing [file join $run missing.gds] \
        garbled [file join $root tests cases poly_contacts_garbled.gds.txt]] {
    lassign [check $path] status output
    report $name [expr {$status == 1 && [string first "cannot read" $output] >= 0}] \
        "exit $status, expected 1: $output"
}
lassign [check] status output
report no_input [expr {$status == 2}] "exit $status, expected 2: $output"

# LIBRARY CELLS
foreach cell $cells {
    lassign [check [file join $root build gds $cell.gds]] status output
    report $cell [expr {$status == 0}] $output
}

puts "poly_contacts_test: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
