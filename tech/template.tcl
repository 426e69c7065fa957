namespace eval minrail {
    # ROW OF sky130_fd_sc_hd, READ FROM THE KIT'S CELLS (um)
    variable site_width 0.46
    variable row_height 2.72
    variable rail_metal_half 0.24
    variable rail_li_half 0.085
    variable nwell_bottom 1.305
    variable nwell_overhang 0.19
    variable nsdm_bottom -0.19
    variable nsdm_top 1.015
    variable psdm_bottom 1.355
    variable psdm_top 2.91
    variable hvtp_bottom 1.25
    variable npc_bottom 0.975
    variable npc_top 1.345

    # DEVICE RULES USED BY THE PAINTERS (um)
    variable gate_length 0.15
    variable contact 0.17
    variable poly_endcap 0.13
    variable poly_pad_side 0.05
    variable poly_pad_end 0.08
    variable li_end 0.08
    variable metal_side 0.03
    variable metal_end 0.06

    # PINS (um)
    # A pair's complement pin sits one li1 track to the right of its true pin
    variable track 0.46
    variable pin_width 0.17
    variable pin_height 0.33

    variable width 0
    variable centre 0
    variable cell ""
    variable kind plain
    variable port_index 0
}

# UNITS
# Magic's internal unit in the sky130A tech with magscale 1 2 is 5 nm.
proc minrail::units {value} {
    return [expr {int(round($value * 200.0))}]
}

proc minrail::rect {layer x0 y0 x1 y1} {
    box values [units $x0] [units $y0] [units $x1] [units $y1]
    paint $layer
}

proc minrail::hint {name x0 y0 x1 y1} {
    variable hints
    lappend hints($name) [units $x0] [units $y0] [units $x1] [units $y1]
}

# CELL FRAME
# A pfal cell may be flipped about the x axis only, so that no placed cell
# reverses a rail pair, and its LEF pins are the labelled boxes alone.
proc minrail::begin {name sites {cell_kind plain}} {
    variable site_width
    variable row_height
    variable width
    variable cell
    variable kind
    variable port_index
    variable hints
    if {$cell_kind ni {plain pfal}} {
        error "begin: kind $cell_kind is neither plain nor pfal"
    }
    array unset hints
    set cell $name
    set kind $cell_kind
    set width [expr {$sites * $site_width}]
    set port_index 0
    drc off
    snap internal
    load $name -silent
    select top cell
    delete
    property FIXED_BBOX "0 0 [units $width] [units $row_height]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry [expr {$kind eq "pfal" ? "X" : "X Y R90"}]
    wells
    rails
}

proc minrail::wells {} {
    variable width
    variable row_height
    variable nwell_bottom
    variable nwell_overhang
    variable nsdm_bottom
    variable nsdm_top
    variable psdm_bottom
    variable psdm_top
    variable hvtp_bottom
    variable npc_bottom
    variable npc_top
    rect nwell [expr {-$nwell_overhang}] $nwell_bottom \
        [expr {$width + $nwell_overhang}] [expr {$row_height + $nwell_overhang}]
    rect pwell 0 0 $width $nwell_bottom
    # Implant and npc bands run the full width, so any abutment meets the kit's edges
    hint NSDM 0 $nsdm_bottom $width $nsdm_top
    hint PSDM 0 $psdm_bottom $width $psdm_top
    hint HVTP 0 $hvtp_bottom $width $row_height
    hint NPC 0 $npc_bottom $width $npc_top
    hint STDCELL 0 0 $width $row_height
}

proc minrail::rails {} {
    variable width
    variable row_height
    variable site_width
    variable rail_metal_half
    variable rail_li_half
    foreach {y net} [list 0 VGND $row_height VPWR] {
        rect metal1 0 [expr {$y - $rail_metal_half}] $width [expr {$y + $rail_metal_half}]
        rect locali 0 [expr {$y - $rail_li_half}] $width [expr {$y + $rail_li_half}]
        for {set x [expr {$site_width / 2}]} {$x < $width} {set x [expr {$x + $site_width}]} {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# MIRRORED CELLS
# A cell drawn as mirror images about a vertical centre line gives x as an
# offset from it on side -1 or 1.
proc minrail::mirror_about {x} {
    variable centre
    set centre $x
}

proc minrail::side_x {side offset} {
    variable centre
    return [expr {$centre + $side * $offset}]
}

proc minrail::span {layer side offset0 y0 offset1 y1} {
    set xa [side_x $side $offset0]
    set xb [side_x $side $offset1]
    rect $layer [expr {min($xa, $xb)}] $y0 [expr {max($xa, $xb)}] $y1
}

# DEVICES
# A transistor is given by its gate centre x and the diffusion's bottom and top.
proc minrail::gate {type x y0 y1} {
    variable gate_length
    variable poly_endcap
    set half [expr {$gate_length / 2}]
    rect poly [expr {$x - $half}] [expr {$y0 - $poly_endcap}] [expr {$x + $half}] [expr {$y1 + $poly_endcap}]
    if {$type eq "n"} {
        rect scnfet [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    } else {
        rect scpfethvt [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    }
}

proc minrail::diffusion {type x0 y0 x1 y1} {
    rect [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x0 $y0 $x1 $y1
}

# A column of diffusion contacts at x under li1 from y0 to y1, as many as fit
proc minrail::diffusion_contact {type x y0 y1} {
    variable contact
    variable li_end
    set half [expr {$contact / 2}]
    set layer [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set room [expr {$y1 - $y0 - $contact - 2 * $li_end}]
    if {$room < -1e-9} {
        error "diffusion_contact: li1 from $y0 to $y1 is too short for a contact"
    }
    set count [expr {int(floor($room / 0.34 + 1e-9)) + 1}]
    set span [expr {($count - 1) * 0.34}]
    set first [expr {($y0 + $y1) / 2 - $span / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set yc [expr {$first + $i * 0.34}]
        rect $layer [expr {$x - $half}] [expr {$yc - $half}] [expr {$x + $half}] [expr {$yc + $half}]
    }
    rect locali [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# One diffusion contact at x y, under li1 from y0 to y1, or under li1 0.08 wider
# than the contact on both sides in x when no span is given
proc minrail::contact {type x y {y0 ""} {y1 ""}} {
    variable contact
    variable li_end
    set half [expr {$contact / 2}]
    set layer [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$y0 eq ""} {
        rect locali [expr {$x - $half - $li_end}] [expr {$y - $half}] [expr {$x + $half + $li_end}] [expr {$y + $half}]
    } else {
        rect locali [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    }
}

# Poly contact centred at x y; the poly pad is long in y, the li1 pad long in y unless told otherwise
proc minrail::poly_contact {x y {long y}} {
    variable contact
    variable poly_pad_side
    variable poly_pad_end
    variable li_end
    set half [expr {$contact / 2}]
    rect poly [expr {$x - $half - $poly_pad_side}] [expr {$y - $half - $poly_pad_end}] \
        [expr {$x + $half + $poly_pad_side}] [expr {$y + $half + $poly_pad_end}]
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$long eq "y"} {
        rect locali [expr {$x - $half}] [expr {$y - $half - $li_end}] [expr {$x + $half}] [expr {$y + $half + $li_end}]
    } else {
        rect locali [expr {$x - $half - $li_end}] [expr {$y - $half}] [expr {$x + $half + $li_end}] [expr {$y + $half}]
    }
}

# mcon at x y; the met1 pad is long in x unless told otherwise
proc minrail::via {x y {long x}} {
    variable contact
    variable metal_side
    variable metal_end
    set half [expr {$contact / 2}]
    rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$long eq "x"} {
        rect metal1 [expr {$x - $half - $metal_end}] [expr {$y - $half - $metal_side}] \
            [expr {$x + $half + $metal_end}] [expr {$y + $half + $metal_side}]
    } else {
        rect metal1 [expr {$x - $half - $metal_side}] [expr {$y - $half - $metal_end}] \
            [expr {$x + $half + $metal_side}] [expr {$y + $half + $metal_end}]
    }
}

# WIRES
proc minrail::wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} { break }
        rect $layer [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
    }
}

proc minrail::li {args} { wire locali 0.17 {*}$args }
proc minrail::m1 {args} { wire metal1 0.14 {*}$args }
proc minrail::poly_wire {args} { wire poly 0.15 {*}$args }

# PINS
# Ports are numbered in call order, which must be the schematic's port order.
# A plain cell's LEF pin is the whole connected shape, a pfal cell's the label box.
proc minrail::pin {name layer x0 y0 x1 y1 {class input} {use signal}} {
    variable port_index
    box values [units $x0] [units $y0] [units $x1] [units $y1]
    label $name FreeSans [units 0.2] 0 0 0 c $layer
    incr port_index
    port $name make $port_index
    port $name class $class
    port $name use $use
}

# The supply labels cover the whole met1 rail and well, which is the pin
# that a label-box LEF gives.
proc minrail::power_pins {} {
    variable width
    variable row_height
    variable rail_metal_half
    variable nwell_bottom
    pin VGND metal1 0 [expr {-$rail_metal_half}] $width $rail_metal_half inout ground
    pin VNB pwell 0 0 $width $nwell_bottom inout ground
    pin VPB nwell 0 $nwell_bottom $width $row_height inout power
    pin VPWR metal1 0 [expr {$row_height - $rail_metal_half}] $width \
        [expr {$row_height + $rail_metal_half}] inout power
}

# The two pins of a rail pair, true at x and the complement one track to the
# right, both centred at height y. The li1 under each box is the generator's.
proc minrail::pair_pins {name x y class} {
    variable track
    variable pin_width
    variable pin_height
    foreach pin [list $name ${name}_N] centre [list $x [expr {$x + $track}]] {
        pin $pin locali [expr {$centre - $pin_width / 2}] [expr {$y - $pin_height / 2}] \
            [expr {$centre + $pin_width / 2}] [expr {$y + $pin_height / 2}] $class
    }
}

# OUTPUT
proc minrail::finish {folder} {
    variable cell
    variable kind
    variable hints
    foreach name [array names hints] {
        property MASKHINTS_$name $hints($name)
    }
    select top cell
    file mkdir $folder/mag $folder/gds $folder/lef
    set here [pwd]
    cd $folder/mag
    save $cell
    cd $here
    gds write $folder/gds/$cell.gds
    if {$kind eq "pfal"} {
        lef write $folder/lef/$cell.lef -pinonly
    } else {
        lef write $folder/lef/$cell.lef
    }
}
