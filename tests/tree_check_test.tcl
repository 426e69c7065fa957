set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests tally.tcl]
cd $root

set checker [list tclsh tools/tree_check.tcl]
set and2 minrail_pfal_and2_1

# Runs the checker and compares its exit status, its FAIL lines and the
# lines it must print. A FAIL list of {} expects none; "-" leaves them open.
proc expect {name path cell function status fail_lines {needed {}}} {
    global checker
    lassign [run_command [list {*}$checker $path $cell $function]] code output
    # exec adds this line when a command exits non-zero
    regsub {\nchild process exited abnormally$} $output {} output
    set problems {}
    if {$code != $status} {
        lappend problems "exit status $code, expected $status"
    }
    set verdict [expr {$status == 0 ? "tree_check $cell: PASS" : "tree_check $cell: FAIL*"}]
    if {![string match $verdict [lindex [split $output \n] end]]} {
        lappend problems "last line '[lindex [split $output \n] end]'"
    }
    if {$fail_lines ne "-"} {
        set found [regexp -all -inline -line {^FAIL  .*$} $output]
        set wanted [lmap line $fail_lines {string cat "FAIL  " $line}]
        if {[lsort $found] ne [lsort $wanted]} {
            lappend problems "FAIL lines {$found}, expected {$wanted}"
        }
    }
    foreach pattern $needed {
        if {![regexp -line -- $pattern $output]} {
            lappend problems "no line matches '$pattern'"
        }
    }
    report $name [expr {[llength $problems] == 0}] "[join $problems {; }]\n$output"
}

# SCHEMATICS

expect "BUF schematic passes" build/spice/minrail_pfal_buf_1.spice minrail_pfal_buf_1 a 0 {} \
    {{^0    Y_N       0          6   3       1  -} {^1    Y         0          6   3       1  -}}
expect "XOR2 schematic passes" build/spice/minrail_pfal_xor2_1.spice minrail_pfal_xor2_1 "a ^ b" 0 {}

# The pair tree at a=1 b=1, counted from its schematic: m1, m3 and Y charged; 3 terminals
# on m1, 4 on m3, 7 on Y; on are both B devices, A to Y, the pMOS on Y and
# the nMOS gated by Y; m2 is left on Y_N through A.
expect "AND2 schematic passes with the pair tree's counts" build/spice/$and2.spice $and2 "a & b" 0 {} {
    {^0   0    Y_N       2         14   5       2  m2 m3             0 \(-\)$}
    {^0   1    Y_N       2         14   5       2  m1 m3             0 \(-\)$}
    {^1   0    Y_N       2         14   5       2  m2 m3             1 \(m1\)$}
    {^1   1    Y         2         14   5       2  m1 m3             1 \(m2\)$}
    {^devices gated: A 2, A_N 2, B 2, B_N 2$}
}
expect "AND2 with continuation lines passes" tests/cases/and2_tree_continued.spice $and2 "a & b" 0 {} \
    {{^1   1    Y         2         14   5       2  m1 m3 }}
expect "AND2 with a mirror node passes" tests/cases/and2_tree_pair_mirror.spice $and2 "a & b" 0 {} \
    {{^0   0    Y_N       2         14   5       2  m2 m3             1 \(md\)$}}

# REJECTED TREES

expect "five-device AND2 with its dummy fails on VPC devices and A's load" \
    tests/cases/and2_tree_five_device_dummy.spice $and2 "a & b" 1 {
    {A gates 2 devices and A_N 1}
    {input-gated devices on VPC that are on differ: 2 at a=0 b=0, a=0 b=1; 1 at a=1 b=0, a=1 b=1}
}
expect "five-device AND2 fails on terminals as well" \
    tests/cases/and2_tree_five_device.spice $and2 "a & b" 1 {
    {A gates 2 devices and A_N 1}
    {device terminals on charged nodes differ: 10 at a=0 b=0, a=0 b=1, a=1 b=0; 9 at a=1 b=1}
    {input-gated devices on VPC that are on differ: 2 at a=0 b=0, a=0 b=1; 1 at a=1 b=0, a=1 b=1}
}
expect "XOR-style AND2 fails on the second inner node" \
    tests/cases/and2_tree_xor_style.spice $and2 "a & b" 1 {
    {charged inner nodes differ: 2 at a=0 b=0, a=1 b=0; 1 at a=0 b=1, a=1 b=1}
    {device terminals on charged nodes differ: 16 at a=0 b=0, a=1 b=0; 12 at a=0 b=1; 10 at a=1 b=1}
    {on devices touching charged nodes differ: 5 at a=0 b=0, a=1 b=0; 4 at a=0 b=1, a=1 b=1}
} {{^1   0    Y_N       2         16   5       1  m1 m2 }}

# ONE COUNT AT ONE CODEWORD

expect "one more terminal at the last codeword fails" \
    tests/cases/and2_tree_pair_extra_dummy.spice $and2 "a & b" 1 {
    {device terminals on charged nodes differ: 14 at a=0 b=0, a=0 b=1, a=1 b=0; 15 at a=1 b=1}
}
expect "one more terminal at the first codeword fails" \
    tests/cases/and2_tree_nor_extra_dummy.spice $and2 "!a & !b" 1 {
    {device terminals on charged nodes differ: 15 at a=0 b=0; 14 at a=0 b=1, a=1 b=0, a=1 b=1}
}

# WRONG RAIL, NO RAIL, BOTH RAILS, GROUND

expect "swapped rails fail" tests/cases/and2_tree_swapped_rails.spice $and2 "a & b" 1 {
    {a=0 b=0: evaluates Y, expected Y_N}
    {a=0 b=1: evaluates Y, expected Y_N}
    {a=1 b=0: evaluates Y, expected Y_N}
    {a=1 b=1: evaluates Y_N, expected Y}
}
expect "a function the tree does not make fails" build/spice/$and2.spice $and2 "a | b" 1 {
    {a=0 b=1: evaluates Y_N, expected Y}
    {a=1 b=0: evaluates Y_N, expected Y}
}
expect "a codeword that reaches no rail fails" tests/cases/and2_tree_no_rail.spice $and2 "a & b" 1 - \
    {{^FAIL  a=1 b=0: VPC reaches no rail$}}
expect "codewords that reach both rails fail" tests/cases/and2_tree_both_rails.spice $and2 "a & b" 1 {
    {a=0 b=0: VPC reaches both rails}
    {a=0 b=1: VPC reaches both rails}
}
expect "a path from VPC to VGND fails" tests/cases/and2_tree_ground_path.spice $and2 "a & b" 1 - \
    {{^FAIL  a=0 b=0: VPC reaches VGND$} {^FAIL  a=0 b=1: VPC reaches VGND$}}

# INPUTS THAT CANNOT BE CHECKED

expect "a missing netlist fails" tests/cases/no_such_netlist.spice $and2 "a & b" 1 {} \
    {{cannot run: no netlist tests/cases/no_such_netlist.spice$}}
expect "a netlist without the subcircuit fails" build/spice/minrail_pfal_buf_1.spice $and2 "a & b" 1 {} \
    {{cannot run: build/spice/minrail_pfal_buf_1.spice holds no .subckt minrail_pfal_and2_1$}}
expect "a subcircuit without .ends fails" tests/cases/netlist_unended.spice minrail_pfal_buf_1 a 1 {} \
    {{cannot run: .*has no .ends$}}
expect "a garbled device line fails" tests/cases/and2_tree_garbled.spice $and2 "a & b" 1 {} \
    {{cannot run: tests/cases/and2_tree_garbled.spice:10: device line .* has too few nodes$}}
expect "an unknown device model fails" tests/cases/and2_tree_unknown_model.spice $and2 "a & b" 1 {} \
    {{cannot run: .*unknown device model 'nokit_nfet'}}
expect "a device at m=2 fails" tests/cases/and2_tree_multiplier.spice $and2 "a & b" 1 {} \
    {{cannot run: .*XMT_M1Y has m=2}}
expect "a port without its complement fails" tests/cases/and2_tree_unpaired_port.spice $and2 "a & b" 1 {} \
    {{cannot run: port C has no complement C_N$}}
expect "a gate on an inner node fails" tests/cases/and2_tree_inner_gate.spice $and2 "a & b" 1 {} \
    {{cannot run: the gate of XMX_Y is on inner node m1}}
expect "a function naming no pair fails" build/spice/$and2.spice $and2 "a & c" 1 {} \
    {{cannot run: the function 'a & c' names 'c'}}
expect "a function with other characters fails" build/spice/$and2.spice $and2 {a & [exit 0]} 1 {} \
    {{cannot run: the function .* holds characters other than}}

lassign [run_command [list {*}$checker build/spice/$and2.spice $and2]] code output
report "a missing function fails" [expr {$code != 0 && [string match "*cannot run*" $output]}] \
    "exit status $code\n$output"

puts "tree_check_test: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
