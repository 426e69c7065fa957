set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests tally.tcl]
source [file join $root tests library.tcl]
source [file join $root tests lef.tcl]

namespace eval pin_access {
    # The kit's technology LEF for sky130_fd_sc_hd, in nanometres: mcon 0.17 um
    # square with no li1 enclosure, met1 around it as in the vias L1M1_PR and
    # L1M1_PR_R, and met1 spacing 0.14 um
    variable cut 170
    variable pads {{290 230} {230 290}}
    variable spacing 140
    variable step 5
    variable offset 460
    variable supplies {VPWR VGND VPB VNB}
}

# GEOMETRY

proc pin_access::distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max($bx0 - $ax1, $ax0 - $bx1, 0)}]
    set dy [expr {max($by0 - $ay1, $ay0 - $by1, 0)}]
    return [expr {sqrt(double($dx) * $dx + double($dy) * $dy)}]
}

# The single li1 rectangle of a signal pin, or an error
proc pin_access::pin_box {pins name} {
    set shapes [dict get $pins $name shapes]
    set boxes {}
    foreach shape $shapes {
        lassign $shape layer kind box
        if {$layer eq "li1" && $kind eq "rect"} {
            lappend boxes $box
        }
    }
    if {[llength $boxes] != 1 || [llength $shapes] != 1} {
        error "pin $name is not a single li1 rectangle"
    }
    return [lindex $boxes 0]
}

# Every met1 rectangle of the macro except those of the pin named
proc pin_access::blockages {description name} {
    set boxes {}
    set shapes [dict get $description obstructions]
    dict for {other pin} [dict get $description pins] {
        if {$other ne $name} {
            lappend shapes {*}[dict get $pin shapes]
        }
    }
    foreach shape $shapes {
        lassign $shape layer kind box
        if {$layer ne "met1"} {
            continue
        }
        if {$kind ne "rect"} {
            error "a met1 $kind cannot be judged"
        }
        lappend boxes $box
    }
    return $boxes
}

# Places where an mcon lies wholly on the pin and its met1 pad keeps the
# spacing to every other met1 shape, as {x y pad} with x and y the cut's centre
proc pin_access::places {description name} {
    variable cut
    variable pads
    variable spacing
    variable step
    lassign [pin_box [dict get $description pins] $name] x0 y0 x1 y1
    set blocks [blockages $description $name]
    set found {}
    set half [expr {$cut / 2}]
    for {set x [expr {$x0 + $half}]} {$x + $half <= $x1} {incr x $step} {
        for {set y [expr {$y0 + $half}]} {$y + $half <= $y1} {incr y $step} {
            foreach pad $pads {
                lassign $pad width height
                set box [list [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
                    [expr {$x + $width / 2}] [expr {$y + $height / 2}]]
                set clear 1
                foreach block $blocks {
                    if {[distance $box $block] < $spacing} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    lappend found [list $x $y $pad]
                }
            }
        }
    }
    return $found
}

# Returns the faults of one macro: a signal pin with no place for a via, and a
# pair whose complement cannot take its via one track right of the true one
proc pin_access::macro_faults {description} {
    variable supplies
    variable offset
    set faults {}
    set pins [dict get $description pins]
    set places [dict create]
    dict for {name pin} $pins {
        if {$name in $supplies} {
            continue
        }
        dict set places $name [places $description $name]
        if {[llength [dict get $places $name]] == 0} {
            lappend faults "pin $name has no place for an mcon and its met1"
        }
    }
    dict for {name found} $places {
        set complement ${name}_N
        # A pin with no place at all is a fault already
        if {![dict exists $places $complement] || [llength $found] == 0
                || [llength [dict get $places $complement]] == 0} {
            continue
        }
        set shared 0
        foreach place $found {
            lassign $place x y pad
            if {[list [expr {$x + $offset}] $y $pad] in [dict get $places $complement]} {
                incr shared
            }
        }
        if {$shared == 0} {
            lappend faults "pair $name/$complement has no via place in common"
        }
    }
    return $faults
}

proc pin_access::check {name path cell expected pattern} {
    lef::check $name $path $cell pin_access::macro_faults \
        "every signal pin can take a via" $expected $pattern
}

# OWN CASES
# name, file, expected outcome, text the detail must match
set cases [file join $root tests cases]
foreach {name file expected pattern} {
    good pin_access_good.lef pass {every signal pin}
    "met1 0.140 um from the pad" pin_access_spacing_0v140.lef pass {every signal pin}
    "met1 0.135 um from the pad" pin_access_spacing_0v135.lef fail {^pin VPC has no place}
    "complement under met1" pin_access_covered.lef fail {^pin Y_N has no place[^;]*$}
    "true pin under met1" pin_access_covered_true.lef fail {^pin Y has no place[^;]*$}
    "pair with places apart" pin_access_apart.lef fail {^pair A/A_N has no via place in common$}
    "met1 polygon" pin_access_polygon.lef error {met1 polygon}
    "missing file" pin_access_absent.lef error {cannot read}
    "garbled obstruction" pin_access_garbled.lef error {cannot parse 'RECT 1.000 0.500 ;' in OBS}
} {
    pin_access::check $name [file join $cases $file] minrail_pfal_case_1 $expected $pattern
}

# LIBRARY CELLS
if {[catch {library::pfal_cells [file join $root signoff minrail.toml]} cells]} {
    report "library cells" 0 $cells
} else {
    foreach cell $cells {
        pin_access::check $cell [file join $root lef $cell.lef] $cell pass {every signal pin}
    }
}

puts "pin_access_test: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
