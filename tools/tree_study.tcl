set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests schematic_reset.tcl]
source [file join $root tools tree_check.tcl]

set run_root [file join $root build tree_study]
set study_cell minrail_pfal_and2_1
set study_function "a & b"
set chosen pair

# CANDIDATES
# The review's spreads are of the charge into VPC only, at tt, ss and tt
# with 5 fF per rail. The pair tree is the cell's own schematic.
set candidates {
    xor {
        about "XOR-style, both m2 branches on Y_N"
        netlist tests/cases/and2_tree_xor_style.spice
        review {30 30 21}
    }
    five {
        about "Five-device"
        netlist tests/cases/and2_tree_five_device.spice
        review {7.2 5.9 3.1}
    }
    five_dummy {
        about "Five-device, off dummy on Y"
        netlist tests/cases/and2_tree_five_device_dummy.spice
        review {4.0 2.2 0.80}
    }
    pair {
        about "Pair tree, A_N-gated device on Y"
        netlist schematic
        review {0.13 0.32 0.19}
    }
    mirror {
        about "Pair tree, mirror node md on Y"
        netlist tests/cases/and2_tree_pair_mirror.spice
        review {0.09 0.11 0.08}
    }
}

set cells [dict create $study_cell {
    ports {A A_N B B_N VPC VPC_B VGND VNB VPB VPWR Y Y_N}
    pairs {a b}
    inner {}
    function {{a b} {expr {$a & $b}}}
    figure balance_and2
}]

# SIMULATION

# Runs one candidate at every corner with 2 fF per rail, and at tt with
# 5 fF. Returns the figures by load and corner name.
proc simulate_candidate {name netlist inner corners limits} {
    global cells study_cell rail_load
    dict set cells $study_cell inner $inner
    set figures [dict create]
    foreach load {2f 5f} {
        set rail_load $load
        set load_corners [expr {$load eq "2f" ? $corners : [lrange $corners 0 0]}]
        set copy [expr {$load eq "2f" ? $name : "${name}_$load"}]
        lassign [check_all [dict create $copy [dict create $study_cell $netlist]] \
            $load_corners $limits] passed failed runs
        foreach run $runs {
            set key [list $load [dict get $run corner name]]
            if {[dict exists $run error]} {
                dict set figures $key error [dict get $run error]
            } elseif {[catch {rerun_figures $run} more]} {
                dict set figures $key error $more
            } else {
                dict set figures $key [dict merge [dict get $run figures] $more]
            }
        }
    }
    set rail_load 2f
    return $figures
}

# Figures read again from a run's waveforms. The net charge into VPC over
# each whole evaluation includes the outflow as VPC falls, which the bench
# does not count because it goes to VGND through the driver; it is printed
# only beside the review's figures. The bench's charge is also given per
# codeword, smallest and largest over the codeword's evaluations.
proc rerun_figures {run} {
    global study_cell
    dict with run {}
    set table [measure::read_table [file join $folder waves.txt] [columns $study_cell]]
    set times [dict get $table time]
    set meter [dict get $table v(charge_vpc)]
    set net {}
    set by_codeword [dict create]
    foreach evaluation $schedule vector $vectors {
        lappend net [expr {$rspal::meter_farads * [measure::change $times $meter \
            [dict get $evaluation start] [dict get $evaluation end]]}]
        dict lappend by_codeword [join $vector ""] \
            [measure::evaluation_charge $table $evaluation $rspal::meter_farads]
    }
    set ranges [dict create]
    foreach codeword [lsort [dict keys $by_codeword]] {
        set spread [measure::spread [dict get $by_codeword $codeword]]
        dict set ranges $codeword [list [dict get $spread smallest] [dict get $spread largest]]
    }
    return [dict create vpc_net [measure::spread $net] by_codeword $ranges]
}

# REPORT

proc percent {figures key {part {}}} {
    if {![dict exists $figures $key] || [dict exists $figures $key error]} {
        return -
    }
    set values [dict get $figures $key]
    if {$part ne {}} {
        set values [dict get $values $part]
    }
    return [format %.3f [dict get $values spread_pct]]
}

proc faults {figures key} {
    if {![dict exists $figures $key] || [dict exists $figures $key error]} {
        return -
    }
    return [llength [dict get $figures $key faults]]
}

proc revision {} {
    global root
    if {[catch {exec git -C $root describe --always --dirty} commit]} {
        return "unknown commit"
    }
    return $commit
}

# MAIN

proc study_main {} {
    global root run_root corner_names candidates study_cell study_function chosen
    lassign [prepare $corner_names] limits corners
    set tt [lindex $corner_names 0]
    set ss [lindex $corner_names 1]
    set schematic [dict get [netlist_cells $root [file join $run_root netlist]] $study_cell]
    set spread_limit [dict get [measure::find_entry $limits spec name balance_and2] max]

    set rows {}
    set broken {}
    foreach name [dict keys $candidates] {
        set netlist [dict get $candidates $name netlist]
        set netlist [expr {$netlist eq "schematic" ? $schematic : [file join $root $netlist]}]
        puts "== $name: [dict get $candidates $name about]"
        if {[catch {tree::check $netlist $study_cell $study_function} result]} {
            puts "tree_check $study_cell: cannot run: $result"
            lappend broken "$name: tree_check cannot run"
            continue
        }
        puts [tree::report $study_cell $netlist $study_function $result]
        puts ""
        set figures [simulate_candidate $name $netlist [dict get $result inner_nodes] $corners $limits]
        dict for {key values} $figures {
            if {[dict exists $values error]} {
                lappend broken "$name $key: [dict get $values error]"
            }
        }
        lappend rows [dict create name $name result $result figures $figures]
        puts ""
    }

    puts "== AND2 tree study, [revision], ideal VPC and VPC_B, every ordered pair of the four vectors"
    puts "spread in %: total is the charge into VPC and VPC_B, vpc the charge into VPC only; review is VPC only"
    puts [format "%-11s %7s %-7s %-36s %8s %8s %8s %8s %8s %8s %6s  %s" \
        candidate devices checker "failing counts" \
        total_tt total_ss tt_5fF vpc_tt vpc_ss vpc_5fF faults "review tt/ss/tt_5fF"]
    foreach row $rows {
        dict with row {}
        set verdict [expr {[llength [dict get $result reasons]] ? "FAIL" : "pass"}]
        set counts [expr {[llength [dict get $result failing]] ? [join [dict get $result failing] {, }] : "-"}]
        set fault_count 0
        foreach key [list [list 2f $tt] [list 2f $ss] [list 5f $tt]] {
            set found [faults $figures $key]
            set fault_count [expr {$found eq "-" ? "-" : ($fault_count eq "-" ? "-" : $fault_count + $found)}]
        }
        puts [format "%-11s %7d %-7s %-36s %8s %8s %8s %8s %8s %8s %6s  %s" \
            $name [dict get $result devices] $verdict $counts \
            [percent $figures [list 2f $tt]] [percent $figures [list 2f $ss]] \
            [percent $figures [list 5f $tt]] \
            [percent $figures [list 2f $tt] vpc_only] [percent $figures [list 2f $ss] vpc_only] \
            [percent $figures [list 5f $tt] vpc_only] $fault_count \
            [join [dict get $candidates $name review] /]]
        if {$name eq $chosen} {
            if {$verdict ne "pass"} {
                lappend broken "the chosen tree $name fails the tree checker"
            }
            foreach corner [list $tt $ss] {
                set spread [percent $figures [list 2f $corner]]
                if {$spread eq "-" || $spread > $spread_limit || [faults $figures [list 2f $corner]] != 0} {
                    lappend broken "the chosen tree $name fails the balance at $corner"
                }
            }
        }
    }
    puts ""
    puts "net charge into VPC over each whole evaluation, in %, for comparison with the review only"
    puts [format "%-11s %8s %8s %8s  %s" candidate net_tt net_ss net_5fF "review tt/ss/tt_5fF"]
    foreach row $rows {
        dict with row {}
        puts [format "%-11s %8s %8s %8s  %s" $name \
            [percent $figures [list 2f $tt] vpc_net] [percent $figures [list 2f $ss] vpc_net] \
            [percent $figures [list 5f $tt] vpc_net] [join [dict get $candidates $name review] /]]
    }
    puts ""
    puts "charge into VPC and VPC_B by codeword a b, smallest to largest over its evaluations, in fC"
    foreach corner [list $tt $ss] {
        foreach row $rows {
            dict with row {}
            set key [list 2f $corner]
            if {![dict exists $figures $key by_codeword]} {
                continue
            }
            set parts [lmap {codeword range} [dict get $figures $key by_codeword] {
                format "%s %.3f-%.3f" $codeword {*}[lmap value $range {expr {$value * 1e15}}]
            }]
            puts [format "%-11s %-13s %s" $name $corner [join $parts "   "]]
        }
    }
    foreach line $broken {
        puts "broken: $line"
    }
    puts "tree_study: [expr {[llength $broken] ? "FAIL" : "done"}], chosen tree $chosen"
    return [expr {[llength $broken] > 0}]
}

exit [study_main]
