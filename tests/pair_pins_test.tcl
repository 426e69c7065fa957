set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests tally.tcl]
source [file join $root tests library.tcl]
source [file join $root tests lef.tcl]

namespace eval pair_pins {
    # Coordinates are in nanometres, as lef::read gives them
    variable offset_nm 460
    variable pin_layer li1
    variable symmetry X
    # Signal pins that are not rails of a pair
    variable single_pins {VPC VPC_B}
}

# PAIR RULES

proc pair_pins::rails {pins} {
    variable single_pins
    set rails {}
    dict for {name pin} $pins {
        if {[dict get $pin use] eq "SIGNAL" && $name ni $single_pins} {
            lappend rails $name
        }
    }
    return $rails
}

# The one rectangle of a rail pin, or a fault
proc pair_pins::box {pins name} {
    variable pin_layer
    set shapes [dict get $pins $name shapes]
    if {[llength $shapes] != 1} {
        return [list {} "pin $name has [llength $shapes] shapes, not a single rectangle"]
    }
    lassign [lindex $shapes 0] layer kind box
    if {$kind ne "rect"} {
        return [list {} "pin $name is a $kind, not a rectangle"]
    }
    if {$layer ne $pin_layer} {
        return [list {} "pin $name is on $layer, not $pin_layer"]
    }
    return [list $box {}]
}

# Returns the faults of one macro, none when every pair keeps the rules
proc pair_pins::macro_faults {macro description} {
    variable offset_nm
    variable symmetry
    set faults {}
    set axes [dict get $description symmetry]
    if {$axes ne $symmetry} {
        lappend faults "SYMMETRY is '$axes', not '$symmetry'"
    }
    set pins [dict get $description pins]
    set rails [rails $pins]
    set pairs {}
    foreach name $rails {
        if {[regexp {^(.+)_N$} $name -> true]} {
            if {$true ni $rails} {
                lappend faults "pin $true of the pair $true/$name is missing"
            }
        } elseif {"${name}_N" ni $rails} {
            lappend faults "pin ${name}_N of the pair $name/${name}_N is missing"
        } else {
            lappend pairs $name
        }
    }
    set directions {}
    foreach true $pairs {
        set complement ${true}_N
        set direction [dict get $pins $true direction]
        if {[dict get $pins $complement direction] ne $direction} {
            lappend faults "pair $true/$complement: directions\
                $direction and [dict get $pins $complement direction] differ"
        }
        lappend directions $direction
        lassign [box $pins $true] true_box true_fault
        lassign [box $pins $complement] complement_box complement_fault
        foreach fault [list $true_fault $complement_fault] {
            if {$fault ne {}} {
                lappend faults $fault
            }
        }
        if {$true_box eq {} || $complement_box eq {}} {
            continue
        }
        lassign $true_box tx0 ty0 tx1 ty1
        lassign $complement_box cx0 cy0 cx1 cy1
        if {$ty0 != $cy0 || $ty1 != $cy1} {
            lappend faults "pair $true/$complement: heights [lef::um $ty0] to [lef::um $ty1] and\
                [lef::um $cy0] to [lef::um $cy1] differ"
        }
        if {$tx1 - $tx0 != $cx1 - $cx0} {
            lappend faults "pair $true/$complement: widths [lef::um [expr {$tx1 - $tx0}]] and\
                [lef::um [expr {$cx1 - $cx0}]] differ"
        }
        set offset [expr {$cx0 - $tx0}]
        if {$offset < 0} {
            lappend faults "pair $true/$complement: order swapped, $complement is\
                [lef::um [expr {-$offset}]] um left of $true"
        } elseif {$offset != $offset_nm} {
            lappend faults "pair $true/$complement: offset [lef::um $offset] um, not [lef::um $offset_nm] um"
        }
    }
    foreach kind {INPUT OUTPUT} {
        if {$kind ni $directions} {
            lappend faults "no [string tolower $kind] pair"
        }
    }
    return $faults
}

proc pair_pins::check {name path cell expected pattern} {
    lef::check $name $path $cell [list pair_pins::macro_faults $cell] \
        "every pair keeps the rules" $expected $pattern
}

set cases [file join $root tests cases]
set case_cell minrail_pfal_case_1

# OWN CASES
# name, file, expected outcome, text the detail must match
foreach {name file expected pattern} {
    good pair_pins_good.lef pass {every pair}
    height_0v005 pair_pins_height_0v005.lef fail {pair A/A_N: heights 0.995 to 1.325 and 1.000 to 1.330 differ}
    width_0v175 pair_pins_width_0v175.lef fail {pair Y/Y_N: widths 0.170 and 0.175 differ}
    offset_0v465 pair_pins_offset_0v465.lef fail {pair A/A_N: offset 0.465 um, not 0.460 um}
    offset_0v455 pair_pins_offset_0v455.lef fail {pair Y/Y_N: offset 0.455 um, not 0.460 um}
    swapped pair_pins_swapped.lef fail {pair B/B_N: order swapped}
    symmetry_xy pair_pins_symmetry_xy.lef fail {SYMMETRY is 'X Y', not 'X'}
    met1 pair_pins_met1.lef fail {pin A_N is on met1, not li1}
    two_rectangles pair_pins_two_rectangles.lef fail {pin B has 2 shapes, not a single rectangle}
    missing_pin pair_pins_missing_pin.lef fail {pin B_N of the pair B/B_N is missing}
    missing_file pair_pins_absent.lef error {cannot read}
    garbled pair_pins_garbled.lef error {cannot parse 'RECT 0.890 0.995 1.060 ;' in PIN A}
    off_grid pair_pins_off_grid.lef error {off the 0.005 um grid}
} {
    pair_pins::check $name [file join $cases $file] $case_cell $expected $pattern
}

# CONFIGURATION READER
foreach {name file expected} {
    "config cells over several lines" config_cells_lines.toml {minrail_pfal_buf_1 minrail_pfal_and2_1}
} {
    if {[catch {library::pfal_cells [file join $cases $file]} cells]} {
        report $name 0 $cells
    } else {
        report $name [expr {$cells eq $expected}] "read {$cells}, expected {$expected}"
    }
}
foreach {name file} {
    "config without library.cells fails" config_no_cells.toml
    "config with a garbled item fails" config_cells_garbled.toml
    "config with an unclosed array fails" config_cells_unclosed.toml
    "missing config fails" config_absent.toml
} {
    set raised [catch {library::pfal_cells [file join $cases $file]} message]
    report $name $raised "no error raised, read '$message'"
}

# LIBRARY CELLS
if {[catch {library::pfal_cells [file join $root signoff minrail.toml]} cells]} {
    report "library cells" 0 $cells
} elseif {[llength $cells] == 0} {
    report "library cells" 0 "no minrail_pfal_ cell in library.cells"
} else {
    foreach cell $cells {
        pair_pins::check $cell [file join $root lef $cell.lef] $cell pass {every pair}
    }
}

puts "pair_pins_test: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
