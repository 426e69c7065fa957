set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests schematic_reset.tcl]
source [file join $root tests tally.tcl]
source [file join $root tests library.tcl]

set run_root [file join $root build tests pin_loads]
set cases [file join $root tests cases]

# Each input rail's pin capacitance is its charge over its swing: the rail
# rises from 0 V to VDD with VPC at 0 V, VPC_B at VDD and every other input
# at 0 V, and the charge its source gives is integrated by a meter.
namespace eval pin_loads {
    # A pair fails when its two rails differ by more than 5% of the heavier:
    # 100 * |C(P) - C(P_N)| / max(C(P), C(P_N)) > 5.0
    variable pair_limit_pct 5.0
    # The charge given back as the rail falls must match what it took, so
    # that a load other than a capacitance is not read as one
    variable return_limit_pct 1.0
    # Each input takes one turn, times in picoseconds from the turn's start
    variable timing {rise 100 edge 100 fall 1000 period 2000}
    variable fixed_ports {VPC 0 VPC_B vdd VGND 0 VNB 0 VPB vdd VPWR vdd}
    variable single_inputs {VPC VPC_B}

    # HAND CALCULATION
    # One pin: gate area times the oxide capacitance of the kit's binned
    # model, plus the extracted wiring capacitance of its net.
    variable hand_cell minrail_pfal_xor2_1
    variable hand_pin B
    variable hand_corner tt_025C_1v80
    variable hand_model sky130_fd_pr__nfet_01v8
    variable model_file sky130A/libs.tech/combined/continuous/models_fet.spice
    # A factor of 2 either way is 100% or 50% off the hand figure
    variable hand_bound_pct 35.0
    variable epsilon0 8.8541878128e-12
    variable oxide_bins [dict create]
}

# NETLISTS

# Inputs, outputs and port order from the *.PININFO line that xschem writes
# under the schematic's .subckt line
proc pin_loads::pin_info {netlist cell} {
    if {[catch {open $netlist r} channel]} {
        error "cannot read $netlist: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -regexp -nocase $lines "^\\.subckt\\s+$cell\\M"]
    if {$index < 0} {
        error "$netlist holds no .subckt $cell"
    }
    set info [lindex $lines [expr {$index + 1}]]
    if {![regexp {^\*\.PININFO\s+(.*)$} $info -> entries]} {
        error "$netlist: no *.PININFO line under .subckt $cell"
    }
    set ports {}
    set inputs {}
    set outputs {}
    foreach entry [regexp -all -inline {\S+} $entries] {
        if {![regexp {^(\w+):([IOB])$} $entry -> name direction]} {
            error "$netlist: cannot parse the PININFO entry '$entry'"
        }
        lappend ports $name
        switch $direction {
            I { lappend inputs $name }
            O { lappend outputs $name }
        }
    }
    return [dict create ports $ports inputs $inputs outputs $outputs]
}

# The true rails of every input pair P/P_N, VPC and VPC_B aside
proc pin_loads::input_pairs {inputs} {
    variable single_inputs
    set pairs {}
    foreach name $inputs {
        if {$name in $single_inputs} {
            continue
        }
        if {[regexp {^(.+)_N$} $name -> true]} {
            if {$true ni $inputs} {
                error "input $name has no true rail $true"
            }
        } elseif {"${name}_N" ni $inputs} {
            error "input $name has no complement ${name}_N"
        } else {
            lappend pairs $name
        }
    }
    if {[llength $pairs] == 0} {
        error "no input pair among {$inputs}"
    }
    return $pairs
}

proc pin_loads::pins {pairs} {
    return [concat {*}[lmap true $pairs {list $true ${true}_N}]]
}

# TESTBENCH

proc pin_loads::node {pin} {
    return in_[string tolower $pin]
}

proc pin_loads::meter_node {pin} {
    return charge_[string tolower $pin]
}

proc pin_loads::columns {pins} {
    return [lmap pin $pins {string cat v( [meter_node $pin] )}]
}

proc pin_loads::schedule {pins} {
    variable timing
    dict with timing {}
    set turns {}
    set index 0
    foreach pin $pins {
        set base [expr {$index * $period}]
        set turn [dict create pin $pin]
        foreach name {start rise_start rise_end fall_start fall_end end} \
                offset [list 0 $rise [expr {$rise + $edge}] $fall [expr {$fall + $edge}] $period] {
            dict set turn $name [expr {($base + $offset) / 1e12}]
        }
        lappend turns $turn
        incr index
    }
    return $turns
}

proc pin_loads::write_bench {folder cell netlist corner pins outputs} {
    global env
    variable fixed_ports
    lassign [subcircuit $netlist $cell] ports block
    foreach pin $pins {
        if {$pin ni $ports} {
            error "$netlist: $cell has no port $pin"
        }
    }
    set nodes {}
    foreach port $ports {
        if {[dict exists $fixed_ports $port]} {
            lappend nodes [dict get $fixed_ports $port]
        } elseif {$port in $pins} {
            lappend nodes [node $port]
        } elseif {$port in $outputs} {
            lappend nodes out_[string tolower $port]
        } else {
            error "$netlist: port $port of $cell is neither a supply, a measured input nor an output"
        }
    }
    set vdd [dict get $corner vdd]
    set schedule [schedule $pins]
    set lines [list "* $cell pin loads [dict get $corner name]"]
    lappend lines {*}[rspal::model_lines $env(PDK_ROOT) [dict get $corner process] [dict get $corner temp]]
    lappend lines {*}$block
    lappend lines "vvdd vdd 0 $vdd"
    set meters {}
    foreach turn $schedule {
        dict with turn {
            lappend lines {*}[rspal::Pwl v[node $pin] [node $pin] \
                [list 0 0 $rise_start 0 $rise_end $vdd $fall_start $vdd $fall_end 0]]
            lappend meters v[node $pin] [meter_node $pin]
        }
    }
    lappend lines {*}[rspal::meter_lines $meters]
    lappend lines "x1 $nodes $cell"
    lappend lines {*}[rspal::control_lines $schedule [columns $pins] waves.txt]
    lappend lines .end
    rspal::write_deck $folder $lines
    return $schedule
}

# FIGURES

# Returns each pin's capacitance in farads
proc pin_loads::analyse {folder schedule vdd} {
    global results
    variable return_limit_pct
    lassign $results($folder) code log
    measure::check_log $log $code $rspal::done_marker
    set pins [lmap turn $schedule {dict get $turn pin}]
    set table [measure::read_table [file join $folder waves.txt] [columns $pins]]
    set times [dict get $table time]
    measure::check_rows $log [llength $times]
    if {abs([lindex $times end] - [rspal::stop_time $schedule]) > 1e-15} {
        error "$folder: transient ended at [lindex $times end] s"
    }
    set loads [dict create]
    foreach turn $schedule column [columns $pins] {
        dict with turn {}
        set meter [dict get $table $column]
        set taken [expr {$rspal::meter_farads * [measure::change $times $meter $start $fall_start]}]
        set given [expr {-$rspal::meter_farads * [measure::change $times $meter $fall_start $end]}]
        if {$taken <= 0} {
            error [format "pin %s took %.4g C as it rose" $pin $taken]
        }
        if {abs($given - $taken) > $return_limit_pct / 100.0 * $taken} {
            error [format "pin %s took %.4f fC as it rose and gave back %.4f fC as it fell" \
                $pin [expr {$taken * 1e15}] [expr {$given * 1e15}]]
        }
        dict set loads $pin [expr {$taken / $vdd}]
    }
    return $loads
}

proc pin_loads::difference_pct {true complement} {
    set heavier [expr {max($true, $complement)}]
    if {$heavier <= 0} {
        error "pair loads $true and $complement are not positive"
    }
    return [expr {100.0 * abs($true - $complement) / $heavier}]
}

proc pin_loads::pair_passes {difference} {
    variable pair_limit_pct
    return [expr {$difference <= $pair_limit_pct}]
}

# Prints one table row a pin and returns the pairs that fail
proc pin_loads::print_pairs {cell corner_name pairs loads} {
    set failing {}
    foreach true $pairs {
        set complement ${true}_N
        set difference [difference_pct [dict get $loads $true] [dict get $loads $complement]]
        set ok [pair_passes $difference]
        if {!$ok} {
            lappend failing $true/$complement
        }
        foreach pin [list $true $complement] {
            puts [format "%-22s %-13s %-5s %7.4f %11.2f  %s" $cell $corner_name $pin \
                [expr {[dict get $loads $pin] * 1e15}] $difference [expr {$ok ? "pass" : "FAIL"}]]
        }
    }
    return $failing
}

# HAND CALCULATION

# A SPICE value with an optional scale suffix
proc pin_loads::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale 1.0
    if {$suffix ne {}} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# The devices that the pin gates, each as name, W and L in micrometres and
# multiplier. Every device must be the model whose oxide capacitance is used.
proc pin_loads::gated_devices {block pin} {
    variable hand_model
    set devices {}
    foreach line $block {
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        lassign [regexp -all -inline {\S+} $line] name drain gate source body model
        if {$gate ne $pin} {
            continue
        }
        if {$model ne $hand_model} {
            error "$name on $pin is a $model; the hand calculation takes $hand_model only"
        }
        set size [dict create w {} l {} m 1]
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set size [string tolower $key] [spice_number $value]
        }
        if {[dict get $size w] eq {} || [dict get $size l] eq {}} {
            error "$name gives no w or no l"
        }
        lappend devices [list $name [dict get $size w] [dict get $size l] [dict get $size m]]
    }
    if {[llength $devices] == 0} {
        error "$pin gates no device"
    }
    return $devices
}

# Sum of the capacitors between the pin's net and any other net
proc pin_loads::wiring {block pin} {
    set total 0.0
    set count 0
    foreach line $block {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            if {($first eq $pin) != ($second eq $pin)} {
                set total [expr {$total + [spice_number $value]}]
                incr count
            }
        }
    }
    return [list $total $count]
}

# Oxide capacitance in F/m2 from epsrox and toxe of the model bin that
# ngspice picks for the given width and length in micrometres
proc pin_loads::oxide_capacitance {width length} {
    global env
    variable hand_model
    variable model_file
    variable epsilon0
    variable oxide_bins
    if {[dict exists $oxide_bins $width $length]} {
        return [dict get $oxide_bins $width $length]
    }
    set path [file join $env(PDK_ROOT) $model_file]
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set statements {}
    foreach line [split [read $channel] \n] {
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    close $channel
    set start [lsearch -regexp $statements "^\\.subckt\\s+$hand_model\\s"]
    if {$start < 0} {
        error "$path holds no .subckt $hand_model"
    }
    set device [lsearch -regexp -start $start $statements {^[mM]}]
    set base [lindex [regexp -all -inline {\S+} [lindex $statements $device]] 5]
    set w [expr {$width * 1e-6}]
    set l [expr {$length * 1e-6}]
    set found {}
    foreach statement $statements {
        if {![regexp "^\\.model\\s+([string map {. \\.} $base]\\.\\d+)\\s+nmos\\s+(.*)$" \
                $statement -> bin body]} {
            continue
        }
        set parameters [dict create]
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|[^\s=]+)} $body] {
            dict set parameters [string tolower $key] $value
        }
        foreach key {lmin lmax wmin wmax toxe epsrox} {
            if {![dict exists $parameters $key]} {
                error "$path: $bin gives no $key"
            }
        }
        # A size on a bin edge is taken into the bin that starts there, and
        # the factor keeps the conversion to metres from rounding it below
        set l_up [expr {$l * (1 + 1e-9)}]
        set w_up [expr {$w * (1 + 1e-9)}]
        dict with parameters {
            if {$lmin <= $l_up && $l_up < $lmax && $wmin <= $w_up && $w_up < $wmax} {
                lappend found [list $bin $toxe $epsrox]
            }
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] bins of $base hold W $width um and L $length um"
    }
    lassign [lindex $found 0] bin toxe epsrox
    dict set oxide_bins $width $length [dict create bin $bin toxe $toxe epsrox $epsrox \
        path $path farads_per_m2 [expr {$epsrox * $epsilon0 / $toxe}]]
    return [dict get $oxide_bins $width $length]
}

# Compares the measured load of one pin with the hand figure, and prints both.
# The two come close because two terms the hand figure leaves out nearly
# cancel: the model adds about 0.21 fF a device of overlap capacitance to
# drain and source (cgso and cgdo; its fringe term cf adds under 0.001 fF),
# and takes about as much off, because its channel is 20 nm shorter (dlc)
# and holds little charge until the gate passes threshold.
proc pin_loads::hand_check {netlist cell pin measured} {
    variable hand_bound_pct
    lassign [subcircuit $netlist $cell] ports block
    set gate 0.0
    set area 0.0
    set devices [gated_devices $block $pin]
    foreach device $devices {
        lassign $device name width length multiplier
        set oxide [oxide_capacitance $width $length]
        set farads_per_m2 [dict get $oxide farads_per_m2]
        set area [expr {$area + $width * $length * $multiplier}]
        set gate [expr {$gate + $farads_per_m2 * $width * $length * $multiplier * 1e-12}]
        puts [format "hand: %s W %.3f um L %.3f um, oxide %.4f fF/um2 from epsrox %s and toxe %s m of %s in %s" \
            $name $width $length [expr {$farads_per_m2 * 1e3}] [dict get $oxide epsrox] \
            [dict get $oxide toxe] [dict get $oxide bin] [dict get $oxide path]]
    }
    lassign [wiring $block $pin] wire capacitors
    set hand [expr {$gate + $wire}]
    set off [expr {100.0 * ($measured - $hand) / $hand}]
    puts [format "hand: %s of %s gates %d devices, %.4f um2 in all" $pin $cell [llength $devices] $area]
    puts [format "hand: gate %.4f fF + wiring %.4f fF (%d capacitors) = %.4f fF" \
        [expr {$gate * 1e15}] [expr {$wire * 1e15}] $capacitors [expr {$hand * 1e15}]]
    puts [format "hand: measured %.4f fF, %+.1f%% off the hand figure, bound %.0f%%" \
        [expr {$measured * 1e15}] $off $hand_bound_pct]
    return [expr {abs($off) <= $hand_bound_pct}]
}

# MAIN

proc pin_loads::main {} {
    global root cases corner_names results
    variable hand_cell
    variable hand_pin
    variable hand_corner
    lassign [prepare $corner_names] limits corners
    set tt [measure::find_entry $limits corner name $hand_corner]

    # OWN CASES
    # name, netlist, expected outcome, loads of A and A_N in fF (the
    # capacitors of the case) where it runs
    set runs {}
    foreach {name file expected capacitors} {
        true_heavier pin_loads_true_heavier.spice fail {1.053 1.000}
        complement_heavier pin_loads_complement_heavier.spice fail {1.000 1.053}
        just_inside pin_loads_just_inside.spice pass {1.000 1.052}
        leaking pin_loads_leaking.spice error {}
        missing_netlist pin_loads_absent.spice error {}
        garbled_netlist pin_loads_garbled.spice error {}
        no_complement pin_loads_no_complement.spice error {}
    } {
        lappend runs [dict create case $name cell minrail_pfal_case_1 \
            netlist [file join $cases $file] pairs {A} outputs {Y Y_N} corner $tt \
            expected $expected capacitors $capacitors]
    }

    # LIBRARY CELLS
    set cells [library::pfal_cells [file join $root signoff minrail.toml]]
    if {[llength $cells] == 0} {
        error "no minrail_pfal_ cell in library.cells"
    }
    foreach cell $cells {
        set netlist [file join $root build extracted $cell.spice]
        set schematic [file join $root build spice $cell.spice]
        set error {}
        set pairs {}
        set outputs {}
        if {![file exists $netlist]} {
            set error "no extracted netlist $netlist; run make first"
        } elseif {[catch {
            set info [pin_info $schematic $cell]
            set pairs [input_pairs [dict get $info inputs]]
            set outputs [dict get $info outputs]
            set ports [lindex [subcircuit $netlist $cell] 0]
            if {$ports ne [dict get $info ports]} {
                error "$netlist: ports {$ports} are not the schematic's {[dict get $info ports]}"
            }
        } message]} {
            set error $message
        }
        foreach corner $corners {
            set run [dict create cell $cell netlist $netlist pairs $pairs \
                outputs $outputs corner $corner]
            if {$error ne {}} {
                dict set run error $error
            }
            lappend runs $run
        }
    }

    # SIMULATION
    set folders {}
    set index 0
    foreach run $runs {
        set name [expr {[dict exists $run case] ? "case_[dict get $run case]"
            : "[dict get $run cell]_[dict get $run corner name]"}]
        set folder [file join $::run_root $name]
        dict set run folder $folder
        if {![dict exists $run error]} {
            if {[catch {write_bench $folder [dict get $run cell] [dict get $run netlist] \
                    [dict get $run corner] [pins [dict get $run pairs]] \
                    [dict get $run outputs]} schedule]} {
                dict set run error $schedule
            } else {
                dict set run schedule $schedule
                lappend folders $folder
            }
        }
        lset runs $index $run
        incr index
    }
    simulate $folders

    # RESULTS
    puts [format "%-22s %-13s %-5s %7s %11s  %s" cell corner pin fF difference_% verdict]
    set hand_load {}
    foreach run $runs {
        dict with run {}
        set vdd [dict get $corner vdd]
        set corner_name [dict get $corner name]
        set label [expr {[dict exists $run case] ? "case $case" : "$cell $corner_name"}]
        if {![dict exists $run error] && [catch {analyse $folder $schedule $vdd} loads]} {
            dict set run error $loads
        }
        if {[dict exists $run error]} {
            set outcome error
            set detail [dict get $run error]
            puts [format "%-22s %-13s %-5s %7s %11s  %s" $cell $corner_name - - - "FAIL (cannot run)"]
            puts "    $detail"
        } else {
            set failing [print_pairs $cell $corner_name $pairs $loads]
            set outcome [expr {[llength $failing] > 0 ? "fail" : "pass"}]
            set detail [expr {$outcome eq "fail" ? "pairs past 5%: $failing" : "every pair within 5%"}]
            if {$cell eq $hand_cell && $corner_name eq $hand_corner && [dict exists $loads $hand_pin]} {
                set hand_load [dict get $loads $hand_pin]
            }
        }
        if {![dict exists $run case]} {
            report $label [expr {$outcome eq "pass"}] $detail
            continue
        }
        report "$label ($expected)" [expr {$outcome eq $expected}] "$outcome: $detail"
        # The meter against the known capacitors of the case
        if {$outcome ne "error" && $capacitors ne {}} {
            foreach pin {A A_N} farads $capacitors {
                set measured [expr {[dict get $loads $pin] * 1e15}]
                report "$label: $pin reads $farads fF" [expr {abs($measured - $farads) <= 0.001 * $farads}] \
                    [format "measured %.5f fF" $measured]
            }
        }
    }

    # HAND CALCULATION
    if {$hand_load eq {}} {
        report "hand calculation" 0 "no measured load of $hand_pin of $hand_cell at $hand_corner"
    } elseif {[catch {hand_check [file join $root build extracted $hand_cell.spice] \
            $hand_cell $hand_pin $hand_load} ok]} {
        report "hand calculation" 0 $ok
    } else {
        report "hand calculation of $hand_pin of $hand_cell" $ok "measured and hand figures differ by more than the bound"
    }
}

# SCHEMATIC PORTS
if {[catch {pin_loads::pin_info [file join $cases pin_loads_schematic.spice] minrail_pfal_case_1} info]} {
    report "schematic ports are read" 0 $info
} else {
    report "schematic ports are read" [expr {[dict get $info ports] eq {A A_N B B_N VPC VPC_B VGND VNB VPB VPWR Y Y_N}
        && [pin_loads::input_pairs [dict get $info inputs]] eq {A B}
        && [dict get $info outputs] eq {Y Y_N}}] "read $info"
}
foreach {name script} {
    "schematic without PININFO fails" {
        pin_loads::pin_info [file join $cases pin_loads_true_heavier.spice] minrail_pfal_case_1
    }
    "schematic of another cell fails" {
        pin_loads::pin_info [file join $cases pin_loads_schematic.spice] minrail_pfal_case_2
    }
    "input without its complement fails" {pin_loads::input_pairs {A A_N B VPC VPC_B}}
    "complement without its input fails" {pin_loads::input_pairs {A A_N B_N VPC VPC_B}}
    "no input pair fails" {pin_loads::input_pairs {VPC VPC_B}}
} {
    set raised [catch $script message]
    report $name $raised "no error raised, got '$message'"
}

if {[catch {pin_loads::main} message]} {
    report "pin loads" 0 "cannot run: $message"
}
puts "pin_loads_test: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
