namespace eval rspal {
    # Phase starts and edge times in picoseconds from the start of each evaluation
    variable timing {
        input_edge   50
        vpcb_fall   150
        vpcb_edge    50
        vpc_rise    250
        vpc_edge    100
        spacer      850
        vpc_fall   1250
        vpcb_rise  1400
        reset_settle 200
        period     2000
    }
    # The rail check window opens reset_settle after VPC_B has risen, because
    # the reset devices take some tens of picoseconds to clear a rail, and
    # closes when the next codeword is applied.
    variable simulator_options {gmin=1e-15 reltol=1e-4}
    variable max_step_ps 10
    variable models {sky130A/libs.tech/combined/sky130.lib.spice}
    variable done_marker rspal_transient_done
    variable meter_farads 1e-15
}

# SEQUENCE

proc rspal::de_bruijn {k n} {
    variable sequence {}
    variable word [lrepeat [expr {$k * $n + 1}] 0]
    Lyndon $k $n 1 1
    return $sequence
}

proc rspal::Lyndon {k n t p} {
    variable sequence
    variable word
    if {$t > $n} {
        if {$n % $p == 0} {
            lappend sequence {*}[lrange $word 1 $p]
        }
        return
    }
    lset word $t [lindex $word [expr {$t - $p}]]
    Lyndon $k $n [expr {$t + 1}] $p
    for {set j [expr {[lindex $word [expr {$t - $p}]] + 1}]} {$j < $k} {incr j} {
        lset word $t $j
        Lyndon $k $n [expr {$t + 1}] $t
    }
}

# The cyclic sequence is closed by repeating its first symbol, so that each of
# the k*k ordered pairs appears once as neighbours in a line of k*k+1 symbols.
proc rspal::pair_tour {k} {
    set cycle [de_bruijn $k 2]
    return [list {*}$cycle [lindex $cycle 0]]
}

proc rspal::codeword {symbol pair_count} {
    set bits {}
    for {set i [expr {$pair_count - 1}]} {$i >= 0} {incr i -1} {
        lappend bits [expr {($symbol >> $i) & 1}]
    }
    return $bits
}

# SCHEDULE

proc rspal::schedule {count} {
    variable timing
    dict with timing {}
    set phases [list 0 $input_edge \
        $vpcb_fall [expr {$vpcb_fall + $vpcb_edge}] \
        $vpc_rise [expr {$vpc_rise + $vpc_edge}] \
        $spacer [expr {$spacer + $input_edge}] \
        $vpc_fall [expr {$vpc_fall + $vpc_edge}] \
        $vpcb_rise [expr {$vpcb_rise + $vpcb_edge}] \
        [expr {$vpcb_rise + $vpcb_edge + $reset_settle}] $period]
    foreach earlier [lrange $phases 0 end-1] later [lrange $phases 1 end] {
        if {$later <= $earlier} {
            error "rspal timing out of order: $phases"
        }
    }
    set names {code_start code_end vpcb_fall_start vpcb_fall_end
        vpc_rise_start vpc_rise_end spacer_start spacer_end
        vpc_fall_start vpc_fall_end vpcb_rise_start vpcb_rise_end
        window_start end}
    set evaluations {}
    for {set index 0} {$index < $count} {incr index} {
        set evaluation [dict create index $index start [expr {$index * $period / 1e12}]]
        foreach name $names offset $phases {
            dict set evaluation $name [expr {($index * $period + $offset) / 1e12}]
        }
        dict set evaluation window_end [dict get $evaluation end]
        lappend evaluations $evaluation
    }
    return $evaluations
}

proc rspal::stop_time {schedule} {
    return [dict get [lindex $schedule end] end]
}

# SOURCES

# A point repeating the one before it is dropped, since ngspice wants the
# times of a PWL source to increase.
proc rspal::Pwl {name node points} {
    set lines [list "$name $node 0 pwl("]
    set last {}
    foreach {time level} $points {
        set point [format "+ %.6e %.6g" $time $level]
        if {$point eq $last} {
            continue
        }
        if {$last ne {} && $time <= $last_time} {
            error "PWL times of $name do not increase at $time s"
        }
        lappend lines $point
        set last $point
        set last_time $time
    }
    lappend lines "+ )"
    return $lines
}

# Charge in each pin is taken from these sources, so they must drive nothing
# but the gate's VPC and VPC_B pins.
proc rspal::source_lines {schedule vectors pairs vdd} {
    set vpc [list 0 0]
    set vpc_b [list 0 $vdd]
    foreach evaluation $schedule {
        dict with evaluation {
            lappend vpc_b $vpcb_fall_start $vdd $vpcb_fall_end 0 \
                $vpcb_rise_start 0 $vpcb_rise_end $vdd
            lappend vpc $vpc_rise_start 0 $vpc_rise_end $vdd \
                $vpc_fall_start $vdd $vpc_fall_end 0
        }
    }
    set lines [concat [Pwl vvpc vpc $vpc] [Pwl vvpcb vpc_b $vpc_b]]
    for {set position 0} {$position < [llength $pairs]} {incr position} {
        set pair [lindex $pairs $position]
        foreach rail [list $pair ${pair}_n] sense {1 0} {
            set points [list 0 0]
            foreach evaluation $schedule vector $vectors {
                if {[lindex $vector $position] == $sense} {
                    dict with evaluation {
                        lappend points $code_start 0 $code_end $vdd \
                            $spacer_start $vdd $spacer_end 0
                    }
                }
            }
            lappend lines {*}[Pwl v$rail $rail $points]
        }
    }
    return $lines
}

# Each meter copies the current into one pin onto a capacitor, which the
# simulator integrates by the same steps as the circuit. Integrating the
# written currents by the trapezoid rule instead overstated a known
# capacitor's charge by 0.3% to 0.8%, from the backward Euler steps that
# ngspice takes at each PWL corner. The resistor, with a time constant of
# 1000 s, gives the meter node a DC path. The meters are given as pairs of
# source and meter node, by default those of VPC and VPC_B.
proc rspal::meter_lines {{meters {vvpc charge_vpc vvpcb charge_vpc_b}}} {
    variable meter_farads
    set lines {}
    foreach {source node} $meters {
        lappend lines "f$node $node 0 $source 1" "c$node $node 0 $meter_farads" "r$node $node 0 1e18"
    }
    return $lines
}

proc rspal::control_lines {schedule columns outfile} {
    variable max_step_ps
    variable done_marker
    set stop [format %.6e [stop_time $schedule]]
    return [list .control \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=12" \
        "tran ${max_step_ps}p $stop 0 ${max_step_ps}p" \
        "wrdata $outfile [join $columns]" \
        "echo $done_marker" \
        .endc]
}

proc rspal::spiceinit_lines {} {
    return [list "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1"]
}

# Writes a deck as bench.spice in its own run folder, with the .spiceinit beside it
proc rspal::write_deck {folder lines} {
    file mkdir $folder
    set channel [open [file join $folder bench.spice] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [spiceinit_lines] \n]
    close $channel
}

proc rspal::model_lines {pdk_root process temperature} {
    variable models
    variable simulator_options
    return [list \
        ".lib [file join $pdk_root $models] $process" \
        ".temp $temperature" \
        ".option $simulator_options"]
}
