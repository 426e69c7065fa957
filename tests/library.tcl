namespace eval library {}

# Reads the cells array of the [library] table of a signoff configuration.
# The array may span lines. Every item must be a quoted name.
proc library::cells {config} {
    set channel [open $config r]
    set text [read $channel]
    close $channel
    set table {}
    set array {}
    set collecting 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$collecting} {
            append array " $line"
            if {[string first \] $line] >= 0} {
                set collecting 0
            }
            continue
        }
        if {[regexp {^\[+([^\]]*)\]+$} $line -> table]} {
            continue
        }
        if {$table eq "library" && [regexp {^cells\s*=\s*(.*)$} $line -> value]} {
            if {$array ne {}} {
                error "$config:$line_number: library.cells given twice"
            }
            set array $value
            set start $line_number
            if {[string first \] $value] < 0} {
                set collecting 1
            }
        }
    }
    if {$collecting} {
        error "$config:$start: library.cells is not closed"
    }
    if {$array eq {}} {
        error "$config: no library.cells"
    }
    if {![regexp {^\[(.*)\]$} [string trim $array] -> items]} {
        error "$config:$start: cannot parse library.cells '$array'"
    }
    set cells {}
    foreach item [split $items ,] {
        set item [string trim $item]
        if {$item eq {}} {
            continue
        }
        if {![regexp {^"(\w+)"$} $item -> cell]} {
            error "$config:$start: cannot parse the item '$item' of library.cells"
        }
        lappend cells $cell
    }
    if {[llength $cells] == 0} {
        error "$config:$start: library.cells is empty"
    }
    return $cells
}

proc library::pfal_cells {config} {
    return [lsearch -all -inline -glob [cells $config] minrail_pfal_*]
}
