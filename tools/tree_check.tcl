namespace eval tree {
    # Device type of each model the library uses
    variable models {
        sky130_fd_pr__nfet_01v8 n
        sky130_fd_pr__pfet_01v8_hvt p
    }
    # Levels of the fixed ports while VPC is high
    variable levels {VPC 1 VPC_B 0 VGND 0 VNB 0 VPWR 1 VPB 1}
    variable rails {Y Y_N}
    variable counts {
        inner     "charged inner nodes"
        terminals "device terminals on charged nodes"
        on        "on devices touching charged nodes"
        vpc_on    "input-gated devices on VPC that are on"
    }
}

# NETLIST

# Returns the ports and the devices of one subcircuit. Every line of the
# subcircuit must be a comment or a device of a known model.
proc tree::read_netlist {path cell} {
    variable models
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set numbers {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        lappend numbers $number
    }
    set inside 0
    set ports {}
    set devices {}
    foreach line $lines number $numbers {
        set fields [regexp -all -inline {\S+} $line]
        set where "$path:$number"
        if {!$inside} {
            if {[string equal -nocase [lindex $fields 0] .subckt]
                    && [string equal -nocase [lindex $fields 1] $cell]} {
                set inside 1
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] < 0} {
                        lappend ports [string toupper $field]
                    }
                }
            }
            continue
        }
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        if {[string equal -nocase [lindex $fields 0] .ends]} {
            return [dict create ports $ports devices $devices]
        }
        if {![string match -nocase x* [lindex $fields 0]]} {
            error "$where: cannot read '[string trim $line]', only devices are expected"
        }
        if {[llength $fields] < 6} {
            error "$where: device line '[string trim $line]' has too few fields"
        }
        lassign $fields name drain gate source body model
        if {[string first = $model] >= 0} {
            error "$where: device line '[string trim $line]' has too few nodes"
        }
        if {![dict exists $models [string tolower $model]]} {
            error "$where: unknown device model '$model' in '[string trim $line]'"
        }
        foreach parameter [lrange $fields 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $parameter -> key value]} {
                error "$where: cannot read parameter '$parameter' of $name"
            }
            if {[string tolower $key] in {m mult nf} && $value ne "1"} {
                error "$where: $name has $key=$value; the switch-level counts take single devices only"
            }
        }
        if {[lsearch -exact [lmap device $devices {dict get $device name}] $name] >= 0} {
            error "$where: device $name appears twice"
        }
        set device [dict create name $name type [dict get $models [string tolower $model]]]
        foreach terminal {drain gate source} node [list $drain $gate $source] {
            dict set device $terminal [Node $node $ports]
        }
        lappend devices $device
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    error "$path holds no .subckt $cell"
}

# Ports are named in capitals and inner nodes in lower case, since SPICE
# names do not depend on case
proc tree::Node {name ports} {
    if {[string toupper $name] in $ports} {
        return [string toupper $name]
    }
    return [string tolower $name]
}

# Returns the input pairs in port order, by the name of their true rail
proc tree::pairs {ports} {
    variable levels
    variable rails
    foreach port [list {*}[dict keys $levels] {*}$rails] {
        if {$port ni $ports} {
            error "port $port is missing"
        }
    }
    set pairs {}
    foreach port $ports {
        if {$port in [dict keys $levels] || $port in $rails} {
            continue
        }
        if {[string match *_N $port]} {
            if {[string range $port 0 end-2] ni $ports} {
                error "port $port has no true rail"
            }
            continue
        }
        if {"${port}_N" ni $ports} {
            error "port $port has no complement ${port}_N"
        }
        lappend pairs $port
    }
    if {[llength $pairs] == 0} {
        error "no input pair among the ports {$ports}"
    }
    return $pairs
}

# SWITCH LEVEL

proc tree::conducts {device levels} {
    set gate [dict get $device gate]
    if {![dict exists $levels $gate]} {
        return 0
    }
    set level [dict get $levels $gate]
    return [expr {[dict get $device type] eq "n" ? $level == 1 : $level == 0}]
}

# Nodes reached from start through conducting devices. The search passes
# through inner nodes and the rails and stops at every other port.
proc tree::reach {devices levels ports start} {
    variable rails
    set reached [list $start]
    set queue [list $start]
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        if {$node ne $start && $node in $ports && $node ni $rails} {
            continue
        }
        foreach device $devices {
            if {![conducts $device $levels]} {
                continue
            }
            foreach {from to} [list [dict get $device drain] [dict get $device source] \
                    [dict get $device source] [dict get $device drain]] {
                if {$from eq $node && $to ni $reached} {
                    lappend reached $to
                    lappend queue $to
                }
            }
        }
    }
    return $reached
}

# One codeword. The tree is searched first without the latch, whose gates
# are on the rails; the rail it reaches is then set high and the other low,
# and the search is repeated with the latch devices conducting.
proc tree::evaluate {circuit pairs codeword} {
    variable levels
    variable rails
    set ports [dict get $circuit ports]
    set devices [dict get $circuit devices]
    set state $levels
    foreach pair $pairs bit $codeword {
        dict set state $pair $bit
        dict set state ${pair}_N [expr {!$bit}]
    }
    set row [dict create codeword $codeword]
    set reached [reach $devices $state $ports VPC]
    set evaluated [lmap rail $rails {expr {$rail in $reached ? $rail : [continue]}}]
    if {[llength $evaluated] == 1} {
        set low [lindex [lmap rail $rails {expr {$rail ne $evaluated ? $rail : [continue]}}] 0]
        dict set state $evaluated 1
        dict set state $low 0
        set reached [reach $devices $state $ports VPC]
        set evaluated [lmap rail $rails {expr {$rail in $reached ? $rail : [continue]}}]
    }
    set strays [lmap node $reached {
        expr {$node in $ports && $node ni [list VPC {*}$rails] ? $node : [continue]}
    }]
    if {[llength $strays] > 0} {
        dict set row error "VPC reaches [join $strays {, }]"
        return $row
    }
    if {[llength $evaluated] == 0} {
        dict set row error "VPC reaches no rail"
        return $row
    }
    if {[llength $evaluated] == 2} {
        dict set row error "VPC reaches both rails"
        return $row
    }
    set inner [lsort -dictionary [lmap node $reached {expr {$node in $ports ? [continue] : $node}}]]
    set charged [list {*}$inner $evaluated]
    set inputs [concat {*}[lmap pair $pairs {list $pair ${pair}_N}]]
    set terminals 0
    set on 0
    set vpc_on 0
    foreach device $devices {
        set touching 0
        foreach terminal {drain gate source} {
            if {[dict get $device $terminal] in $charged} {
                incr terminals
                set touching 1
            }
        }
        set conducting [conducts $device $state]
        if {$conducting && $touching} {
            incr on
        }
        if {$conducting && "VPC" in [list [dict get $device drain] [dict get $device source]]
                && [dict get $device gate] in $inputs} {
            incr vpc_on
        }
    }
    set low_reached [reach $devices $state $ports $low]
    set left [lsort -dictionary [lmap node $low_reached {
        expr {$node in $ports || $node in $charged ? [continue] : $node}
    }]]
    return [dict merge $row [dict create rail $evaluated charged $inner left $left \
        inner [llength $inner] terminals $terminals on $on vpc_on $vpc_on]]
}

# CHECK

proc tree::inner_nodes {circuit} {
    set nodes {}
    foreach device [dict get $circuit devices] {
        foreach terminal {drain gate source} {
            set node [dict get $device $terminal]
            if {$node ni [dict get $circuit ports] && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return [lsort -dictionary $nodes]
}

proc tree::codewords {count} {
    set words {}
    for {set symbol 0} {$symbol < (1 << $count)} {incr symbol} {
        set word {}
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend word [expr {($symbol >> $bit) & 1}]
        }
        lappend words $word
    }
    return $words
}

proc tree::label {pairs codeword} {
    return [join [lmap pair $pairs bit $codeword {string cat [string tolower $pair] = $bit}]]
}

# The function is written with bare pair names and the operators
# & | ^ ! ~ and parentheses, as in "a & b".
proc tree::expression {function names} {
    if {![regexp {^[A-Za-z0-9_&|^!~() ]+$} $function]} {
        error "the function '$function' holds characters other than pair names, 0, 1, & | ^ ! ~ and parentheses"
    }
    foreach word [regexp -all -inline {[A-Za-z0-9_]+} $function] {
        if {$word ni $names && $word ni {0 1}} {
            error "the function '$function' names '$word', which is not one of the pairs {$names}"
        }
    }
    return [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $function {$&}]
}

# Checks a netlist against a function of the lower-case pair names. Returns
# the pairs, the rows, the devices each input rail gates, the reasons for
# failing (none on a pass) with the counts behind them, the number of
# devices and the inner nodes.
proc tree::check {path cell function} {
    variable counts
    set circuit [read_netlist $path $cell]
    set pairs [pairs [dict get $circuit ports]]
    foreach device [dict get $circuit devices] {
        if {[dict get $device gate] ni [dict get $circuit ports]} {
            error "the gate of [dict get $device name] is on inner node [dict get $device gate], which a switch-level check cannot set"
        }
    }
    set names [lmap pair $pairs {string tolower $pair}]
    set reasons {}
    set failing {}
    set gated [dict create]
    foreach pair $pairs {
        foreach port [list $pair ${pair}_N] {
            dict set gated $port [llength [lmap device [dict get $circuit devices] {
                expr {[dict get $device gate] eq $port ? 1 : [continue]}
            }]]
        }
        if {[dict get $gated $pair] != [dict get $gated ${pair}_N]} {
            lappend reasons "$pair gates [dict get $gated $pair] devices and ${pair}_N [dict get $gated ${pair}_N]"
            lappend failing "$pair [dict get $gated $pair]|${pair}_N [dict get $gated ${pair}_N]"
        }
    }
    set expression [expression $function $names]
    set rows {}
    foreach codeword [codewords [llength $pairs]] {
        if {[catch {apply [list $names [list expr $expression]] {*}$codeword} value]} {
            error "cannot evaluate the function '$function' at [label $pairs $codeword]: $value"
        }
        if {![string is boolean -strict $value]} {
            error "the function '$function' gives '$value' at [label $pairs $codeword]"
        }
        set row [evaluate $circuit $pairs $codeword]
        set expected [expr {$value ? "Y" : "Y_N"}]
        dict set row expected $expected
        if {[dict exists $row error]} {
            lappend reasons "[label $pairs $codeword]: [dict get $row error]"
            lappend failing rail
        } elseif {[dict get $row rail] ne $expected} {
            lappend reasons "[label $pairs $codeword]: evaluates [dict get $row rail], expected $expected"
            lappend failing rail
        }
        lappend rows $row
    }
    foreach {count description} $counts {
        set values [dict create]
        foreach row $rows {
            if {[dict exists $row $count]} {
                dict lappend values [dict get $row $count] [label $pairs [dict get $row codeword]]
            }
        }
        if {[dict size $values] > 1} {
            set parts [lmap {value words} $values {string cat $value " at " [join $words {, }]}]
            lappend reasons "$description differ: [join $parts {; }]"
            lappend failing "$count [join [dict keys $values] |]"
        }
    }
    return [dict create pairs $pairs rows $rows gated $gated reasons $reasons \
        failing [lsort -unique $failing] devices [llength [dict get $circuit devices]] \
        inner_nodes [inner_nodes $circuit]]
}

# REPORT

proc tree::report {cell path function result} {
    set pairs [dict get $result pairs]
    set lines [list "tree_check $cell: $path, Y = $function" \
        "latch devices (gated by Y or Y_N) conduct with the evaluated rail high and the other low" \
        "a device is on with an nMOS gate high or a pMOS gate low, and touches a node by its drain, source or gate" \
        ""]
    set header [format "%-*s  %-4s  %5s  %9s  %2s  %6s  %-16s  %s" \
        [expr {4 * [llength $pairs] - 1}] [join [lmap pair $pairs {string tolower $pair}] "   "] \
        rail inner terminals on vpc_on "charged inner" "left on low rail (not judged)"]
    lappend lines $header
    foreach row [dict get $result rows] {
        set word [join [dict get $row codeword] "   "]
        if {[dict exists $row error]} {
            lappend lines [format "%-*s  %s" [expr {4 * [llength $pairs] - 1}] $word [dict get $row error]]
            continue
        }
        set charged [expr {[llength [dict get $row charged]] ? [join [dict get $row charged]] : "-"}]
        set left [expr {[llength [dict get $row left]] ? [join [dict get $row left]] : "-"}]
        lappend lines [format "%-*s  %-4s  %5d  %9d  %2d  %6d  %-16s  %d (%s)" \
            [expr {4 * [llength $pairs] - 1}] $word [dict get $row rail] \
            [dict get $row inner] [dict get $row terminals] [dict get $row on] \
            [dict get $row vpc_on] $charged [llength [dict get $row left]] $left]
    }
    lappend lines "" "devices gated: [join [lmap {port count} [dict get $result gated] {string cat $port " " $count}] {, }]"
    foreach reason [dict get $result reasons] {
        lappend lines "FAIL  $reason"
    }
    set count [llength [dict get $result reasons]]
    if {$count == 0} {
        lappend lines "tree_check $cell: PASS"
    } else {
        lappend lines "tree_check $cell: FAIL ($count [expr {$count == 1 ? "reason" : "reasons"}])"
    }
    return [join $lines \n]
}

proc tree::main {arguments} {
    if {[llength $arguments] != 3} {
        puts "usage: tclsh tools/tree_check.tcl NETLIST CELL FUNCTION"
        puts "tree_check: cannot run: wrong arguments"
        return 1
    }
    lassign $arguments path cell function
    if {[catch {check $path $cell $function} result]} {
        puts "tree_check $cell: cannot run: $result"
        puts "tree_check $cell: FAIL"
        return 1
    }
    puts [report $cell $path $function $result]
    return [expr {[llength [dict get $result reasons]] > 0}]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [tree::main $::argv]
}
