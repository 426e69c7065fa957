namespace eval measure {}

# NGSPICE OUTPUT

# Output of a process is interleaved with its error stream, so a message is
# looked for anywhere in a line. ngspice skips a netlist line it cannot read
# with no more than a warning that ends in "ignored", so that warning fails.
proc measure::check_log {text exit_code marker} {
    if {$exit_code != 0} {
        error "ngspice exited with code $exit_code"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|aborted|interrupted|timestep too small|singular matrix|\mignored\M} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    if {[lsearch -exact [lmap line [split $text \n] {string trim $line}] $marker] < 0} {
        error "ngspice log lacks the line '$marker'"
    }
}

proc measure::check_rows {text count} {
    if {![regexp {No\. of Data Rows : (\d+)} $text -> rows]} {
        error "ngspice log lacks the count of data rows"
    }
    if {$rows != $count} {
        error "ngspice made $rows rows, the table holds $count"
    }
}

# Reads a wrdata table written with wr_singlescale and wr_vecnames. Every line
# must parse, and time must increase.
proc measure::read_table {path columns} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    set expected [string tolower [list time {*}$columns]]
    if {$header ne $expected} {
        error "$path: header '[string trim [lindex $lines 0]]' is not '$expected'"
    }
    set names [list time {*}$columns]
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line_number 1
    set last_time -Inf
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$line_number: [llength $fields] fields, expected [llength $names]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path:$line_number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time <= $last_time} {
            error "$path:$line_number: time $time does not increase"
        }
        set last_time $time
        foreach name $names field $fields {
            dict lappend table $name $field
        }
    }
    if {$line_number < 3} {
        error "$path: fewer than two rows"
    }
    return $table
}

# WAVEFORMS

proc measure::Locate {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $high]} {
        error "time $time outside the data, [lindex $times 0] to [lindex $times $high]"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::value_at {times values time} {
    set i [Locate $times $time]
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    if {$i == [llength $times] - 1 || $time == $t0} {
        return $v0
    }
    set t1 [lindex $times [expr {$i + 1}]]
    set v1 [lindex $values [expr {$i + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc measure::change {times values start stop} {
    if {$stop < $start} {
        error "window $start to $stop is reversed"
    }
    return [expr {[value_at $times $values $stop] - [value_at $times $values $start]}]
}

proc measure::peak {times values start stop} {
    if {$stop < $start} {
        error "peak window $start to $stop is reversed"
    }
    set peak [expr {max([value_at $times $values $start], [value_at $times $values $stop])}]
    set first [expr {[Locate $times $start] + 1}]
    set last [Locate $times $stop]
    foreach value [lrange $values $first $last] {
        set peak [expr {max($peak, $value)}]
    }
    return $peak
}

# FIGURES

proc measure::spread {charges} {
    if {[llength $charges] == 0} {
        error "no charges to compare"
    }
    set largest [lindex $charges 0]
    set smallest [lindex $charges 0]
    set sum 0.0
    foreach charge $charges {
        set largest [expr {max($largest, $charge)}]
        set smallest [expr {min($smallest, $charge)}]
        set sum [expr {$sum + $charge}]
    }
    set mean [expr {$sum / [llength $charges]}]
    if {$mean <= 0} {
        error "mean charge $mean is not positive"
    }
    return [dict create largest $largest smallest $smallest mean $mean \
        spread_pct [expr {100.0 * ($largest - $smallest) / $mean}]]
}

proc measure::within_limits {figures spread_limit fault_limit} {
    return [expr {[dict get $figures spread_pct] <= $spread_limit
        && [llength [dict get $figures faults]] <= $fault_limit}]
}

# Charge drawn in one evaluation: what enters VPC while it rises or is high,
# and what enters VPC_B while it rises or is high. The charge that flows back
# out of either pin as it falls is not counted. Each meter is a capacitor of
# the given value that integrates the current into one pin, so the charge in
# a window is its voltage change times that value.
proc measure::pin_charges {table evaluation farads} {
    set times [dict get $table time]
    set vpc [dict get $table v(charge_vpc)]
    set vpc_b [dict get $table v(charge_vpc_b)]
    dict with evaluation {
        return [dict create \
            vpc [expr {$farads * [change $times $vpc $vpc_rise_start $vpc_fall_start]}] \
            vpc_b [expr {$farads * ([change $times $vpc_b $start $vpcb_fall_start]
                + [change $times $vpc_b $vpcb_rise_start $end])}]]
    }
}

proc measure::evaluation_charge {table evaluation farads} {
    set charges [pin_charges $table $evaluation $farads]
    return [expr {[dict get $charges vpc] + [dict get $charges vpc_b]}]
}

# One evaluation's rail check. Exactly the expected rail rises above the high
# threshold while VPC is high, and every node listed is below the low
# threshold from the reset's settling until the next codeword. Returns the
# faults found, none on a pass.
proc measure::rail_faults {table evaluation expected nodes vdd high_fraction low_fraction} {
    set times [dict get $table time]
    set faults {}
    dict with evaluation {
        set risen {}
        foreach rail {v(y) v(y_n)} {
            if {[peak $times [dict get $table $rail] $vpc_rise_start $vpc_fall_start] > $high_fraction * $vdd} {
                lappend risen $rail
            }
        }
        set wanted [expr {$expected ? "v(y)" : "v(y_n)"}]
        if {$risen ne [list $wanted]} {
            lappend faults "evaluation $index: rails risen {$risen}, expected $wanted"
        }
        foreach node $nodes {
            set level [peak $times [dict get $table $node] $window_start $window_end]
            if {$level >= $low_fraction * $vdd} {
                lappend faults [format "evaluation %d: %s at %.3f V after reset" $index $node $level]
            }
        }
    }
    return $faults
}

# LIMITS

# Reads the arrays of tables of a flat TOML file such as the signoff limits:
# [[name]] headers and key = value lines with string, number or boolean values.
proc measure::read_limits {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set limits [dict create]
    set current {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> array]} {
            if {$current ne {}} {
                dict lappend limits [lindex $current 0] [lindex $current 1]
            }
            set current [list $array [dict create]]
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+|true|false)\s*(#.*)?$} $line -> key value]} {
            if {$current ne {}} {
                lset current 1 [dict replace [lindex $current 1] $key $value]
            }
            continue
        }
        error "$path:$line_number: cannot parse '$line'"
    }
    if {$current ne {}} {
        dict lappend limits [lindex $current 0] [lindex $current 1]
    }
    return $limits
}

proc measure::find_entry {limits array key value} {
    if {[dict exists $limits $array]} {
        foreach entry [dict get $limits $array] {
            if {[dict exists $entry $key] && [dict get $entry $key] eq $value} {
                return $entry
            }
        }
    }
    error "no \[\[$array\]\] with $key = \"$value\" in the limits"
}
