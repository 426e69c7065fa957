set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches rspal_sequence.tcl]
source [file join $root benches measure.tcl]

set run_root [file join $root build tests schematic_reset]
set fault_patch [file join $root tests faults remove_rail_reset.patch]
set limits_file [file join $root signoff minrail.limits.toml]
set corner_names {tt_025C_1v80 ss_100C_1v60}
set simulations_at_once 2
set high_fraction 0.9
set low_fraction 0.1
set rail_load 2f

# CELLS

set cells {
    minrail_pfal_buf_1 {
        ports {A A_N VPC VPC_B VGND VNB VPB VPWR Y Y_N}
        pairs {a}
        inner {}
        function {{a} {return $a}}
        figure balance_buf
    }
    minrail_pfal_xor2_1 {
        ports {A A_N B B_N VPC VPC_B VGND VNB VPB VPWR Y Y_N}
        pairs {a b}
        inner {m1 m2}
        function {{a b} {expr {$a ^ $b}}}
        figure balance_xor2
    }
    minrail_pfal_and2_1 {
        ports {A A_N B B_N VPC VPC_B VGND VNB VPB VPWR Y Y_N}
        pairs {a b}
        inner {m1 m2 m3}
        function {{a b} {expr {$a & $b}}}
        figure balance_and2
    }
}
set connections {
    A a A_N a_n B b B_N b_n VPC vpc VPC_B vpc_b
    VGND 0 VNB 0 VPB vdd VPWR vdd Y y Y_N y_n
}

# NETLISTS

proc copy_tree {source target} {
    file mkdir $target
    foreach entry [glob -nocomplain -directory $source -tails * .*] {
        if {$entry in {. .. .git build}} {
            continue
        }
        file copy [file join $source $entry] [file join $target $entry]
    }
}

proc netlist_cells {tree folder} {
    global cells
    file mkdir $folder
    set netlists {}
    foreach cell [dict keys $cells] {
        set netlist [file join $folder $cell.spice]
        set log [file join $folder $cell.log]
        set here [pwd]
        cd $tree
        set failed [catch {exec [file join tech netlist.sh] $cell $netlist >& $log} message]
        cd $here
        if {$failed} {
            error "tech/netlist.sh $cell failed, see $log: $message"
        }
        dict set netlists $cell $netlist
    }
    return $netlists
}

# The subcircuit is copied out of the netlist, so that a top-level .end in it
# cannot end the testbench.
proc subcircuit {netlist cell} {
    set channel [open $netlist r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    set block {}
    set ports {}
    foreach line $lines {
        if {$block eq {}} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> tail]} {
                set ports [lsearch -all -inline -not [regexp -all -inline {\S+} $tail] *=*]
                lappend block $line
            }
            continue
        }
        lappend block $line
        if {[regexp -nocase {^\.ends\M} $line]} {
            return [list $ports $block]
        }
    }
    error "$netlist holds no complete .subckt $cell"
}

# TESTBENCH

proc write_bench {folder cell netlist corner schedule vectors} {
    global cells connections rail_load env
    set description [dict get $cells $cell]
    lassign [subcircuit $netlist $cell] ports block
    set expected [dict get $description ports]
    if {[lsort [string toupper $ports]] ne [lsort $expected]} {
        error "$netlist: ports of $cell are {$ports}, expected {$expected}"
    }
    set vdd [dict get $corner vdd]
    set lines [list "* $cell [dict get $corner name]"]
    lappend lines {*}[rspal::model_lines $env(PDK_ROOT) [dict get $corner process] [dict get $corner temp]]
    lappend lines {*}$block
    lappend lines "vvdd vdd 0 $vdd"
    lappend lines {*}[rspal::source_lines $schedule $vectors [dict get $description pairs] $vdd]
    lappend lines {*}[rspal::meter_lines]
    lappend lines "x1 [lmap port $ports {dict get $connections [string toupper $port]}] $cell"
    lappend lines "cy y 0 $rail_load" "cyn y_n 0 $rail_load"
    lappend lines {*}[rspal::control_lines $schedule [columns $cell] waves.txt]
    lappend lines .end
    rspal::write_deck $folder $lines
}

proc columns {cell} {
    return [list v(charge_vpc) v(charge_vpc_b) {*}[nodes $cell]]
}

proc nodes {cell} {
    global cells
    return [list v(y) v(y_n) {*}[lmap node [dict get $cells $cell inner] {string cat v(x1. $node )}]]
}

proc stimulus {cell} {
    global cells
    set pairs [dict get $cells $cell pairs]
    set symbols [rspal::pair_tour [expr {1 << [llength $pairs]}]]
    return [lmap symbol $symbols {rspal::codeword $symbol [llength $pairs]}]
}

# SIMULATION

# At most simulations_at_once ngspice processes run together. Each job's log
# and exit code are kept in the results array.
proc simulate {folders} {
    global simulations_at_once env running results
    set env(OMP_NUM_THREADS) 1
    set queue $folders
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $simulations_at_once} {
            set queue [lassign $queue folder]
            set here [pwd]
            cd $folder
            set failed [catch {open |[list ngspice -b bench.spice 2>@1] r} channel]
            cd $here
            if {$failed} {
                set results($folder) [list -1 "cannot start ngspice: $channel"]
                continue
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list collect $channel $folder]
            incr running
        }
        vwait running
    }
}

proc collect {channel folder} {
    global running output results
    append output($folder) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set log [open [file join $folder ngspice.log] w]
    puts -nonewline $log $output($folder)
    close $log
    set results($folder) [list $code $output($folder)]
    incr running -1
}

# FIGURES

proc analyse {folder cell corner schedule vectors} {
    global results cells high_fraction low_fraction
    lassign $results($folder) code log
    measure::check_log $log $code $rspal::done_marker
    set table [measure::read_table [file join $folder waves.txt] [columns $cell]]
    set times [dict get $table time]
    measure::check_rows $log [llength $times]
    if {abs([lindex $times end] - [rspal::stop_time $schedule]) > 1e-15} {
        error "$folder: transient ended at [lindex $times end] s"
    }
    set function [dict get $cells $cell function]
    set charges {}
    set vpc_charges {}
    set faults {}
    foreach evaluation $schedule vector $vectors {
        lappend charges [measure::evaluation_charge $table $evaluation $rspal::meter_farads]
        lappend vpc_charges [dict get [measure::pin_charges $table $evaluation \
            $rspal::meter_farads] vpc]
        lappend faults {*}[measure::rail_faults $table $evaluation \
            [apply $function {*}$vector] [nodes $cell] [dict get $corner vdd] \
            $high_fraction $low_fraction]
    }
    return [dict merge [measure::spread $charges] [dict create faults $faults \
        count [llength $charges] vpc_only [measure::spread $vpc_charges]]]
}

# MAIN

# Returns the passed and failed counts and the runs with their figures
proc check_all {netlists corners limits} {
    global cells run_root
    set runs {}
    foreach corner $corners {
        foreach copy [dict keys $netlists] {
            foreach cell [dict keys $cells] {
                set vectors [stimulus $cell]
                set schedule [rspal::schedule [llength $vectors]]
                set folder [file join $run_root ${copy}_${cell}_[dict get $corner name]]
                set figure [dict get $cells $cell figure]
                set run [dict create copy $copy cell $cell corner $corner \
                    folder $folder schedule $schedule vectors $vectors \
                    spread_limit [dict get [measure::find_entry $limits spec name $figure] max] \
                    fault_limit [dict get [measure::find_entry $limits spec name \
                        [string map {balance_ rails_} $figure]] max]]
                if {[catch {write_bench $folder $cell [dict get $netlists $copy $cell] \
                        $corner $schedule $vectors} message]} {
                    dict set run error $message
                }
                lappend runs $run
            }
        }
    }
    simulate [lmap run $runs {
        if {[dict exists $run error]} continue
        dict get $run folder
    }]

    set passed 0
    set failed 0
    set measured {}
    puts [format "%-20s %-13s %-9s %5s %11s %11s %9s %11s  %s" \
        cell corner copy count largest_fC smallest_fC spread_% rail_faults result]
    foreach run $runs {
        dict with run {}
        if {![dict exists $run error]} {
            if {[catch {analyse $folder $cell $corner $schedule $vectors} figures]} {
                dict set run error $figures
            }
        }
        if {[dict exists $run error]} {
            puts [format "%-20s %-13s %-9s %5s %11s %11s %9s %11s  %s" \
                $cell [dict get $corner name] $copy - - - - - "FAIL (cannot run)"]
            puts "    [dict get $run error]"
            lappend measured $run
            incr failed
            continue
        }
        lappend measured [dict merge $run [dict create figures $figures]]
        set rail_count [llength [dict get $figures faults]]
        if {$copy ne "fault"} {
            set ok [measure::within_limits $figures $spread_limit $fault_limit]
            set verdict [expr {$ok ? "pass" : "FAIL"}]
        } else {
            # The copy without rail reset must fail the rail row
            set ok [expr {$rail_count > $fault_limit}]
            set verdict [expr {$ok ? "fails as expected" : "FAIL (fault not seen)"}]
        }
        puts [format "%-20s %-13s %-9s %5d %11.3f %11.3f %9.3f %11d  %s" \
            $cell [dict get $corner name] $copy [dict get $figures count] \
            [expr {[dict get $figures largest] * 1e15}] \
            [expr {[dict get $figures smallest] * 1e15}] \
            [dict get $figures spread_pct] $rail_count $verdict]
        foreach fault [lrange [dict get $figures faults] 0 1] {
            puts "    $fault"
        }
        if {$ok} {
            incr passed
        } else {
            incr failed
        }
    }
    return [list $passed $failed $measured]
}

# Runs a test body that returns its passed and failed counts, and prints the summary line
proc summarise {name body} {
    if {[catch {uplevel 1 $body} counts]} {
        puts "$name: cannot run: $counts"
        puts "$name: 0 passed, 1 failed"
        return 1
    }
    lassign $counts passed failed
    puts "$name: $passed passed, $failed failed"
    return [expr {$failed > 0 || $passed == 0}]
}

# Reads the corners from the limits, and makes an empty run folder with its own HOME
proc prepare {names} {
    global run_root limits_file corner_names env
    set limits [measure::read_limits $limits_file]
    set corners {}
    foreach name $names {
        if {$name ni $corner_names} {
            error "unknown corner $name, expected one of $corner_names"
        }
        lappend corners [measure::find_entry $limits corner name $name]
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file delete -force $run_root
    file mkdir [file join $run_root home]
    # Tools see an empty HOME, so that no user setting reaches them
    set env(HOME) [file join $run_root home]
    return [list $limits $corners]
}

proc main {arguments} {
    global root run_root fault_patch corner_names
    summarise schematic_reset {
        lassign [prepare [expr {[llength $arguments] > 0 ? $arguments : $corner_names}]] \
            limits corners
        set tree [file join $run_root tree]
        copy_tree $root $tree
        exec patch -p1 -d $tree -i $fault_patch
        set netlists [dict create \
            clean [netlist_cells $root [file join $run_root netlist_clean]] \
            fault [netlist_cells $tree [file join $run_root netlist_fault]]]
        check_all $netlists $corners $limits
    }
}

if {[info script] eq $::argv0} {
    exit [main $argv]
}
