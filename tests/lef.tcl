namespace eval lef {
    # Every coordinate is read in nanometres, on the 5 nm grid
    variable grid_nm 5
}

proc lef::nanometres {text} {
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

# Returns a dict of macros. Each holds its symmetry, as a list, its pins, each
# with direction, use and a list of shapes {layer kind coordinates}, and its
# obstructions as a list of shapes. Every line inside a PIN or OBS must be
# understood.
proc lef::read {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set lines [split [::read $channel] \n]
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
                    dict set macros $macro [dict create symmetry {} pins [dict create] obstructions {}]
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
                    set layer {}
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
            port - obs {
                set owner [expr {$state eq "port" ? "PIN $pin" : "OBS"}]
                if {[regexp {^LAYER\s+(\S+)\s*;$} $line -> layer]} {
                    continue
                }
                if {$line eq "END"} {
                    set state [expr {$state eq "port" ? "pin" : "macro"}]
                    continue
                }
                if {$layer eq {}} {
                    error "$where: shape before any LAYER in $owner"
                }
                if {[regexp "^RECT\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s*;\$" \
                        $line -> x0 y0 x1 y1]} {
                    set box {}
                    foreach value [list $x0 $y0 $x1 $y1] {
                        if {[catch {nanometres $value} nm]} {
                            error "$where: $nm"
                        }
                        lappend box $nm
                    }
                    lassign $box x0 y0 x1 y1
                    if {$x1 <= $x0 || $y1 <= $y0} {
                        error "$where: RECT in $owner is empty or reversed"
                    }
                    set shape [list $layer rect $box]
                } elseif {[regexp {^POLYGON\M.*;$} $line]} {
                    set shape [list $layer polygon {}]
                } else {
                    error "$where: cannot parse '$line' in $owner"
                }
                if {$state eq "port"} {
                    dict with macros $macro pins $pin {
                        lappend shapes $shape
                    }
                } else {
                    dict with macros $macro {
                        lappend obstructions $shape
                    }
                }
            }
        }
    }
    if {$state ne "top"} {
        error "$path: ends inside a $state"
    }
    return $macros
}

proc lef::um {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

# The macro named cell in one LEF file. A file that cannot be read or parsed,
# or that lacks the macro, raises an error.
proc lef::macro {path cell} {
    set macros [read $path]
    if {![dict exists $macros $cell]} {
        error "$path holds no MACRO $cell"
    }
    return [dict get $macros $cell]
}

# One case of a rule on a LEF macro. The judge, given the macro, returns its
# faults, none on a pass. The outcome (pass, fail or error) and its detail
# must be the expected ones.
proc lef::check {name path cell judge clean expected pattern} {
    if {[catch {{*}$judge [macro $path $cell]} faults]} {
        set outcome error
        set detail $faults
    } elseif {[llength $faults] > 0} {
        set outcome fail
        set detail [join $faults "; "]
    } else {
        set outcome pass
        set detail $clean
    }
    set ok [expr {$outcome eq $expected && [regexp -- $pattern $detail]}]
    report $name $ok "$outcome ($detail), expected $expected matching '$pattern'"
    if {$ok} {
        puts "      $detail"
    }
}
