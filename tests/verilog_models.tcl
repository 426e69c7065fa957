set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests tally.tcl]
set run [file join $root build tests verilog_models]
file delete -force $run
file mkdir $run

set buf cells/minrail_pfal_buf_1/minrail_pfal_buf_1.v
set and2 cells/minrail_pfal_and2_1/minrail_pfal_and2_1.v
set xor2 cells/minrail_pfal_xor2_1/minrail_pfal_xor2_1.v
set driver cells/minrail_vpcdrv_2/minrail_vpcdrv_2.v

# CASES
# name, models, testbench, defines, expected outcome and, where given, its detail

set simulations [list \
    [list pfal_buf_1 $buf tests/cases/verilog_pfal_buf_1_tb.v {} pass] \
    [list pfal_buf_1_power_pins $buf tests/cases/verilog_pfal_buf_1_tb.v USE_POWER_PINS pass] \
    [list pfal_and2_1 $and2 tests/cases/verilog_pfal_and2_1_tb.v {} pass] \
    [list pfal_and2_1_power_pins $and2 tests/cases/verilog_pfal_and2_1_tb.v USE_POWER_PINS pass] \
    [list pfal_xor2_1 $xor2 tests/cases/verilog_pfal_xor2_1_tb.v {} pass] \
    [list pfal_xor2_1_power_pins $xor2 tests/cases/verilog_pfal_xor2_1_tb.v USE_POWER_PINS pass] \
    [list vpcdrv_2 $driver tests/cases/verilog_vpcdrv_2_tb.v {} pass] \
    [list vpcdrv_2_power_pins $driver tests/cases/verilog_vpcdrv_2_tb.v USE_POWER_PINS pass] \
    [list rspal_pipeline [list $buf $and2 $xor2 $driver] tests/cases/verilog_rspal_pipeline_tb.v {} pass] \
    [list garbled_expectation $buf tests/cases/verilog_garbled_expectation_tb.v {} \
         {rows_failed {1 of 4 rows failed: fall with spacer}}] \
    [list no_rows $buf tests/cases/verilog_no_rows_tb.v {} no_rows] \
    [list no_summary $buf tests/cases/verilog_no_summary_tb.v {} no_summary] \
    [list count_mismatch $buf tests/cases/verilog_count_mismatch_tb.v {} count_mismatch] \
    [list unparsed_line $buf tests/cases/verilog_unparsed_line_tb.v {} unparsed] \
    [list missing_testbench $buf tests/cases/verilog_missing_tb.v {} missing] \
]

# name, model, defines, expected outcome
set reads [list \
    [list yosys_pfal_buf_1 $buf {} pass] \
    [list yosys_pfal_buf_1_power_pins $buf USE_POWER_PINS pass] \
    [list yosys_pfal_and2_1 $and2 {} pass] \
    [list yosys_pfal_and2_1_power_pins $and2 USE_POWER_PINS pass] \
    [list yosys_pfal_xor2_1 $xor2 {} pass] \
    [list yosys_pfal_xor2_1_power_pins $xor2 USE_POWER_PINS pass] \
    [list yosys_vpcdrv_2 $driver {} pass] \
    [list yosys_vpcdrv_2_power_pins $driver USE_POWER_PINS pass] \
    [list yosys_garbled_model tests/cases/verilog_garbled_model.v {} read_failed] \
]

# HELPERS

proc write_log {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc missing_tools {tools} {
    set missing {}
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            lappend missing $tool
        }
    }
    return $missing
}

# Every line is a row, then one summary that agrees with the rows
proc judge_rows {text} {
    set rows 0
    set failed 0
    set failed_labels {}
    set summary {}
    foreach line [split [string trimright $text \n] \n] {
        if {$summary eq "" && [regexp {^row ([0-9]+) (.+): (ok|FAIL.*)$} $line -> number label verdict]} {
            incr rows
            if {$number != $rows} {
                return [list unparsed "row numbered $number where $rows was due"]
            }
            if {$verdict ne "ok"} {
                incr failed
                lappend failed_labels $label
            }
        } elseif {$summary eq "" && [regexp {^rows ([0-9]+) failed ([0-9]+)$} $line -> total total_failed]} {
            set summary [list $total $total_failed]
        } else {
            return [list unparsed $line]
        }
    }
    if {$summary eq ""} {
        return [list no_summary "$rows rows and no summary"]
    }
    if {$rows == 0} {
        return [list no_rows "no rows checked"]
    }
    lassign $summary total total_failed
    if {$total != $rows || $total_failed != $failed} {
        return [list count_mismatch "summary $total rows $total_failed failed, counted $rows rows $failed failed"]
    }
    if {$failed > 0} {
        return [list rows_failed "$failed of $rows rows failed: [join $failed_labels {, }]"]
    }
    return [list pass "$rows rows"]
}

proc simulate {root run name models testbench defines} {
    set missing [missing_tools {iverilog vvp}]
    if {$missing ne ""} {
        return [list no_tool "not on the path: $missing"]
    }
    foreach file [list {*}$models $testbench] {
        if {![file isfile [file join $root $file]]} {
            return [list missing "no file $file"]
        }
    }
    set flags {}
    foreach define $defines {
        lappend flags -D$define
    }
    set compiled [file join $run $name.vvp]
    set log [file join $run $name.log]

    set sources {}
    foreach file [list {*}$models $testbench] {
        lappend sources [file join $root $file]
    }
    set compile [list iverilog -g2012 -Wall {*}$flags -o $compiled {*}$sources]
    lassign [run_command $compile] status output
    write_log $log "$compile\n$output\n"
    if {$status != 0} {
        return [list compile_failed "iverilog exit $status"]
    }
    if {$output ne ""} {
        return [list compile_warning [lindex [split $output \n] 0]]
    }

    set simulation [list vvp -n $compiled]
    lassign [run_command $simulation] status output
    write_log $log "$compile\n$simulation\n$output\n"
    if {$status != 0} {
        return [list run_failed "vvp exit $status"]
    }
    return [judge_rows $output]
}

proc read_in_yosys {root run name model defines} {
    set missing [missing_tools yosys]
    if {$missing ne ""} {
        return [list no_tool "not on the path: $missing"]
    }
    if {![file isfile [file join $root $model]]} {
        return [list missing "no file $model"]
    }
    set flags {}
    foreach define $defines {
        lappend flags -D$define
    }
    set script "read_verilog -sv [join $flags] [file join $root $model]"
    set command [list yosys -q -p $script]
    lassign [run_command $command] status output
    write_log [file join $run $name.log] "$command\n$output\n"
    if {$status != 0} {
        return [list read_failed "yosys exit $status"]
    }
    if {$output ne ""} {
        return [list read_warning [lindex [split $output \n] 0]]
    }
    return [list pass "read"]
}

# RUN

proc report_outcome {name outcome expected} {
    global passed failed
    lassign $outcome result detail
    lassign $expected expected_result expected_detail
    if {$result eq $expected_result && ([llength $expected] == 1 || $detail eq $expected_detail)} {
        incr passed
        puts "ok   $name: $result, $detail"
    } else {
        incr failed
        puts "FAIL $name: $result, $detail (expected $expected)"
    }
}

foreach case $simulations {
    lassign $case name models testbench defines expected
    report_outcome $name [simulate $root $run $name $models $testbench $defines] $expected
}

foreach case $reads {
    lassign $case name model defines expected
    report_outcome $name [read_in_yosys $root $run $name $model $defines] $expected
}

puts "verilog_models: $passed passed, $failed failed"
exit [expr {$failed > 0}]
