set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests tally.tcl]
source [file join $root tests library.tcl]

namespace eval pair_pins {
    # Every coordinate is compared in nanometres, on the 5 nm grid
    variable grid_nm 5
    variable offset_nm 460
    variable pin_layer li1
    variable symmetry X
    # Signal pins that are not rails of a pair
    variable single_pins {VPC VPC_B}
}

# LEF READER

proc pair_pins::nanometres {text} {
    variable grid_nm
    if {![regexp {^-?[0-9]+(\.[0-9]{1,3})?$} $text]} {
        error "'$text' is not a coordinate in micrometres with at most three decimals"
    }
    set value [expr {int(round($text * 1000.0))}]
    if {$value % $grid_nm != 0} {
        error "$text um is off the [expr {$grid_nm / 1000.0}] um grid"
    }
    return $value
}

# Returns a dict of macros. Each holds its symmetry, as a list, and its pins,
# each with direction, use and a list of shapes {layer kind coordinates}. OBS
# is skipped. Every line inside a PIN must be understood.
proc pair_pins::read_lef {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set macros [dict create]
    set state top
    set line_number 0
    set number {-?[0-9.]+}
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        set where "$path:$line_number"
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        switch $state {
            top {
                if {[regexp {^MACRO\s+(\S+)$} $line -> macro]} {
                    dict set macros $macro [dict create symmetry {} pins [dict create]]
                    set state macro
                }
            }
            macro {
                if {[regexp {^PIN\s+(\S+)$} $line -> pin]} {
                    if {[dict exists $macros $macro pins $pin]} {
                        error "$where: pin $pin given twice"
                    }
                    dict set macros $macro pins $pin \
                        [dict create direction {} use SIGNAL shapes {}]
                    set state pin
                } elseif {$line eq "OBS"} {
                    set state obs
                } elseif {[regexp {^SYMMETRY\s+(.*?)\s*;$} $line -> axes]} {
                    dict set macros $macro symmetry [regexp -all -inline {\S+} $axes]
                } elseif {[regexp {^END\s+(\S+)$} $line -> name]} {
                    if {$name ne $macro} {
                        error "$where: END $name inside MACRO $macro"
                    }
                    set state top
                } elseif {[regexp {^(PORT|END|LAYER|RECT|POLYGON)\M} $line]} {
                    error "$where: cannot parse '$line' in MACRO $macro outside a PIN or OBS"
                }
            }
            pin {
                if {[regexp {^DIRECTION\s+(INPUT|OUTPUT|INOUT|OUTPUT TRISTATE|FEEDTHRU)\s*;$} $line -> direction]} {
                    dict set macros $macro pins $pin direction $direction
                } elseif {[regexp {^USE\s+(SIGNAL|POWER|GROUND|CLOCK|ANALOG)\s*;$} $line -> use]} {
                    dict set macros $macro pins $pin use $use
                } elseif {[regexp "^(ANTENNAGATEAREA|ANTENNADIFFAREA)\\s+${number}(\\s+LAYER\\s+\\S+)?\\s*;\$" $line]
                        || [regexp {^SHAPE\s+(ABUTMENT|RING|FEEDTHRU)\s*;$} $line]} {
                } elseif {$line eq "PORT"} {
                    set layer {}
                    set state port
                } elseif {[regexp {^END\s+(\S+)$} $line -> name] && $name eq $pin} {
                    set state macro
                } else {
                    error "$where: cannot parse '$line' in PIN $pin"
                }
            }
            port {
                if {[regexp {^LAYER\s+(\S+)\s*;$} $line -> layer]} {
                } elseif {[regexp "^RECT\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s*;\$" \
                        $line -> x0 y0 x1 y1]} {
                    if {$layer eq {}} {
                        error "$where: RECT before any LAYER in PIN $pin"
                    }
                    set box {}
                    foreach value [list $x0 $y0 $x1 $y1] {
                        if {[catch {nanometres $value} nm]} {
                            error "$where: $nm"
                        }
                        lappend box $nm
                    }
                    lassign $box x0 y0 x1 y1
                    if {$x1 <= $x0 || $y1 <= $y0} {
                        error "$where: RECT in PIN $pin is empty or reversed"
                    }
                    dict with macros $macro pins $pin {
                        lappend shapes [list $layer rect $box]
                    }
                } elseif {[regexp {^POLYGON\M.*;$} $line]} {
                    if {$layer eq {}} {
                        error "$where: POLYGON before any LAYER in PIN $pin"
                    }
                    dict with macros $macro pins $pin {
                        lappend shapes [list $layer polygon {}]
                    }
                } elseif {$line eq "END"} {
                    set state pin
                } else {
                    error "$where: cannot parse '$line' in PIN $pin"
                }
            }
            obs {
                if {$line eq "END"} {
                    set state macro
                }
            }
        }
    }
    if {$state ne "top"} {
        error "$path: ends inside a $state"
    }
    return $macros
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

proc pair_pins::um {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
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
            lappend faults "pair $true/$complement: heights [um $ty0] to [um $ty1] and\
                [um $cy0] to [um $cy1] differ"
        }
        if {$tx1 - $tx0 != $cx1 - $cx0} {
            lappend faults "pair $true/$complement: widths [um [expr {$tx1 - $tx0}]] and\
                [um [expr {$cx1 - $cx0}]] differ"
        }
        set offset [expr {$cx0 - $tx0}]
        if {$offset < 0} {
            lappend faults "pair $true/$complement: order swapped, $complement is\
                [um [expr {-$offset}]] um left of $true"
        } elseif {$offset != $offset_nm} {
            lappend faults "pair $true/$complement: offset [um $offset] um, not [um $offset_nm] um"
        }
    }
    foreach kind {INPUT OUTPUT} {
        if {$kind ni $directions} {
            lappend faults "no [string tolower $kind] pair"
        }
    }
    return $faults
}

# Faults of the macro named cell in one LEF file. A file that cannot be read
# or parsed, or that lacks the macro, raises an error.
proc pair_pins::lef_faults {path cell} {
    set macros [read_lef $path]
    if {![dict exists $macros $cell]} {
        error "$path holds no MACRO $cell"
    }
    return [macro_faults $cell [dict get $macros $cell]]
}

# RUN

proc pair_pins::check {name path cell expected pattern} {
    if {[catch {lef_faults $path $cell} faults]} {
        set outcome error
        set detail $faults
    } elseif {[llength $faults] > 0} {
        set outcome fail
        set detail [join $faults "; "]
    } else {
        set outcome pass
        set detail "every pair keeps the rules"
    }
    set ok [expr {$outcome eq $expected && [regexp -- $pattern $detail]}]
    report $name $ok "$outcome ($detail), expected $expected matching '$pattern'"
    if {$ok} {
        puts "      $detail"
    }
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
