set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests schematic_reset.tcl]
source [file join $root tests tally.tcl]

set cases [file join $root tests cases]
set run_root [file join $root build tests measure_test]

proc expect_near {name actual expected tolerance} {
    if {[catch {expr {abs($actual - $expected) <= $tolerance}} ok]} {
        report $name 0 "$actual is not a number"
    } else {
        report $name $ok "got $actual, expected $expected within $tolerance"
    }
}

proc expect_true {name condition} {
    if {[catch {uplevel 1 [list expr $condition]} ok]} {
        report $name 0 $ok
    } else {
        report $name $ok "condition {$condition} is false"
    }
}

proc expect_error {name script} {
    set raised [catch {uplevel 1 $script} message]
    report $name $raised "no error raised, got '$message'"
}

proc expect_no_error {name script} {
    set raised [catch {uplevel 1 $script} message]
    report $name [expr {!$raised}] $message
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SPREAD

foreach {name charges} {
    "spread just under 2.0% passes" {99.0005e-15 100e-15 100.9995e-15}
    "spread just past 2.0% fails" {98.9995e-15 100e-15 101.0005e-15}
} {
    set figures [measure::spread $charges]
    dict set figures faults {}
    set expected [string match *passes $name]
    report $name [expr {[measure::within_limits $figures 2.0 0] == $expected}] \
        "spread [dict get $figures spread_pct]%"
}
expect_near "spread of 99, 100, 101 is 2.0%" \
    [dict get [measure::spread {99 100 101}] spread_pct] 2.0 1e-9

foreach order {{3 1 2} {1 3 2} {2 3 1} {1 2 3}} {
    set figures [measure::spread $order]
    expect_true "largest and smallest of {$order}" {
        [dict get $figures largest] == 3 && [dict get $figures smallest] == 1
    }
}
expect_error "spread of no charges fails" {measure::spread {}}
expect_error "spread with a mean of zero fails" {measure::spread {-1 1}}
expect_true "one rail fault fails with no spread" {
    ![measure::within_limits {spread_pct 0.0 faults {{evaluation 3: v(y) at 0.790 V}}} 2.0 0]
}

# NGSPICE OUTPUT

set columns {i(vvpc) v(y)}
expect_no_error "good table is read" {
    set table [measure::read_table [case wrdata_good.txt] $columns]
}
expect_true "good table holds four rows" {[llength [dict get $table time]] == 4}
expect_near "good table value" [lindex [dict get $table i(vvpc)] 1] -2e-6 0
foreach file {wrdata_garbled.txt wrdata_short_row.txt wrdata_wrong_header.txt
        wrdata_no_rows.txt wrdata_time_repeats.txt wrdata_nan.txt} {
    expect_error "$file fails" {measure::read_table [case $file] $columns}
}
expect_error "missing table fails" {measure::read_table [case wrdata_absent.txt] $columns}

set marker $rspal::done_marker
expect_no_error "good log passes" {measure::check_log [read_file [case ngspice_log_good.txt]] 0 $marker}
expect_error "good log with exit code 1 fails" {
    measure::check_log [read_file [case ngspice_log_good.txt]] 1 $marker
}
foreach file {ngspice_log_no_marker.txt ngspice_log_marker_garbled.txt ngspice_log_error.txt
        ngspice_log_timestep.txt ngspice_log_ignored.txt} {
    expect_error "$file fails" {measure::check_log [read_file [case $file]] 0 $marker}
}

expect_no_error "row count of the log matches" {
    measure::check_rows [read_file [case ngspice_log_good.txt]] 1185
}
expect_error "row count of the log differs" {
    measure::check_rows [read_file [case ngspice_log_good.txt]] 4
}
expect_error "log without a row count fails" {
    measure::check_rows [read_file [case ngspice_log_no_marker.txt]] 4
}

expect_no_error "continued subcircuit is read" {
    lassign [subcircuit [case netlist_continued.spice] minrail_pfal_buf_1] ports block
}
expect_true "continued subcircuit ports" {
    $ports eq {Y Y_N A A_N VPC VPC_B VGND VNB VPB VPWR}
}
expect_true "subcircuit block stops at .ends" {
    [lindex $block end] eq ".ends" && [llength $block] == 3
}
expect_error "subcircuit without .ends fails" {
    subcircuit [case netlist_unended.spice] minrail_pfal_buf_1
}
expect_error "subcircuit of another cell fails" {
    subcircuit [case netlist_continued.spice] minrail_pfal_xor2_1
}

expect_no_error "signoff limits are read" {
    set limits [measure::read_limits [file join $root signoff minrail.limits.toml]]
}
expect_near "balance_xor2 limit" \
    [dict get [measure::find_entry $limits spec name balance_xor2] max] 2.0 0
expect_near "ss corner supply" \
    [dict get [measure::find_entry $limits corner name ss_100C_1v60] vdd] 1.6 0
expect_error "garbled limits fail" {measure::read_limits [case limits_garbled.toml]}
expect_error "limits without the spec fail" {
    measure::find_entry [measure::read_limits [case limits_without_spec.toml]] spec name balance_buf
}

# WAVEFORMS

set times {0 1 2 4}
set values {0 2 2 -2}
expect_near "value between steps" [measure::value_at $times $values 3] 0 1e-12
expect_near "value at the last step" [measure::value_at $times $values 4] -2 0
expect_near "change with interpolated edges" [measure::change $times $values 0.5 3] -1 1e-12
expect_near "change in an empty window" [measure::change $times $values 1.2 1.2] 0 0
expect_error "change past the data fails" {measure::change $times $values 3 5}
expect_error "change before the data fails" {measure::change $times $values -1 1}
expect_error "reversed change fails" {measure::change $times $values 1.5 0.5}
expect_near "peak inside a window" [measure::peak $times $values 0.5 3] 2 0
expect_near "peak at an interpolated edge" [measure::peak $times $values 0 0.5] 1 1e-12
expect_near "peak of a falling window" [measure::peak {0 1 2} {3 1 2} 0.5 2] 2 1e-12

# RAIL CHECK

set evaluation {index 0 start 0 vpc_rise_start 1e-9 vpc_fall_start 3e-9
    window_start 5e-9 window_end 6e-9 end 6e-9}
set nodes {v(y) v(y_n)}
set residue [measure::read_table [case rail_residue_0v79.txt] $nodes]
set clean [measure::read_table [case rail_residue_0v10.txt] $nodes]
# The residue file discharges after the window, as the XOR2 rail does when
# the next codeword opens its tree, so only a check in the window sees it.
expect_true "rail left at 0.79 V fails" {
    [llength [measure::rail_faults $residue $evaluation 1 $nodes 1.8 0.9 0.1]] == 1
}
expect_true "rail at 0.1 V passes" {
    [llength [measure::rail_faults $clean $evaluation 1 $nodes 1.8 0.9 0.1]] == 0
}
expect_true "wrong rail risen fails" {
    [llength [measure::rail_faults $clean $evaluation 0 $nodes 1.8 0.9 0.1]] == 1
}
expect_true "rail short of 90% fails" {
    [llength [measure::rail_faults $clean $evaluation 1 $nodes 2.1 0.9 0.1]] == 1
}

# SEQUENCE

foreach k {2 4} {
    set tour [rspal::pair_tour $k]
    set pairs [lsort [lmap first [lrange $tour 0 end-1] second [lrange $tour 1 end] {
        list $first $second
    }]]
    set every {}
    for {set i 0} {$i < $k} {incr i} {
        for {set j 0} {$j < $k} {incr j} {
            lappend every [list $i $j]
        }
    }
    expect_true "tour of $k vectors holds every ordered pair once" {$pairs eq $every}
}
expect_true "codeword 2 of two pairs" {[rspal::codeword 2 2] eq {1 0}}

set schedule [rspal::schedule 3]
foreach evaluation $schedule next [lrange $schedule 1 end] {
    dict with evaluation {
        expect_true "evaluation $index: VPC_B low before VPC rises" {$vpcb_fall_end < $vpc_rise_start}
        expect_true "evaluation $index: spacer before VPC falls" {$spacer_end < $vpc_fall_start}
        expect_true "evaluation $index: VPC low before VPC_B rises" {$vpc_fall_end < $vpcb_rise_start}
        expect_true "evaluation $index: window after VPC_B rises" {$vpcb_rise_end < $window_start}
        if {$next ne {}} {
            expect_true "evaluation $index: window ends at the next codeword" {
                $window_end == [dict get $next code_start]
            }
        }
    }
}
expect_error "PWL with a time going back fails" {rspal::Pwl v1 a {0 0 2e-9 1 1e-9 0}}

# CHARGE AGAINST A HAND CALCULATION

# 10 fF on VPC and 3 fF on VPC_B, each charged to 1.8 V once an evaluation,
# give 18.0 fC and 5.4 fC. A swapped window gives a negative charge, a net
# count zero and a doubled one 36 fC.
set folder [file join $run_root capacitor]
file delete -force $folder
file mkdir $folder
set vdd 1.8
set vectors {{0} {1} {1}}
set schedule [rspal::schedule [llength $vectors]]
set columns {v(charge_vpc) v(charge_vpc_b)}
set lines [list "* capacitor charge" ".option $rspal::simulator_options"]
lappend lines {*}[rspal::source_lines $schedule $vectors {a} $vdd]
lappend lines {*}[rspal::meter_lines]
lappend lines {*}[split [string trim [read_file [case capacitor_load.spice]]] \n]
lappend lines {*}[rspal::control_lines $schedule $columns waves.txt] .end
rspal::write_deck $folder $lines
set env(HOME) $folder
simulate [list $folder]
expect_no_error "capacitor bench runs" {
    lassign $results($folder) code log
    measure::check_log $log $code $rspal::done_marker
    set table [measure::read_table [file join $folder waves.txt] $columns]
    measure::check_rows $log [llength [dict get $table time]]
}
foreach evaluation $schedule {
    set index [dict get $evaluation index]
    if {[catch {measure::pin_charges $table $evaluation $rspal::meter_farads} charges]} {
        report "evaluation $index: capacitor charge" 0 $charges
        continue
    }
    expect_near "evaluation $index: 10 fF on VPC draws 18.0 fC" \
        [expr {[dict get $charges vpc] * 1e15}] 18.0 0.018
    expect_near "evaluation $index: 3 fF on VPC_B draws 5.4 fC" \
        [expr {[dict get $charges vpc_b] * 1e15}] 5.4 0.0054
    expect_near "evaluation $index: total 23.4 fC" \
        [expr {[measure::evaluation_charge $table $evaluation $rspal::meter_farads] * 1e15}] 23.4 0.0234
}

puts "measure_test: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
