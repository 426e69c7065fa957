minrail::begin minrail_pfal_and2_1 16 pfal

# COLUMNS
# nMOS strip, left to right, contact columns r0 to r15 and gates g1 to g15:
# m1 | A | Y | A_N | VGND | latch (Y_N) | Y | reset | VGND | reset | m1 | B | VPC | B | m3 |
# B_N | VPC | B_N | m2 | reset | VGND | reset | m3 | A_N | Y_N | reset | VGND | latch (Y) | Y_N | A | m2
# Pitches are 0.215 from contact to gate, except where a pad or a riser needs room.
set steps {
    0.215 0.215 0.215 0.215 0.215 0.35 0.215 0.215 0.215 0.215
    0.215 0.215 0.215 0.31 0.305 0.215 0.215 0.215 0.215 0.215
    0.215 0.215 0.215 0.215 0.215 0.215 0.215 0.215 0.215 0.215
}
set x 0.31
set r(0) $x
for {set i 1} {$i <= 15} {incr i} {
    set x [expr {$x + [lindex $steps [expr {2 * $i - 2}]]}]
    set g($i) $x
    set x [expr {$x + [lindex $steps [expr {2 * $i - 1}]]}]
    set r($i) $x
}

# HEIGHTS
set diffusion_bottom 0.235
set diffusion_top 0.655
set contact_y 0.445
set ground_contact_y 0.40
set bridge_bottom 0.73
set bridge_top 0.88
set pad_y 1.16
set pin_y 1.24
set jog_bottom 0.735
set reset_bar_bottom 1.535
set reset_bar_top 1.685
set pmos_bottom 1.79
set pmos_top 2.21
set pmos_contact_y 1.94
set pmos_li_bottom 1.775
set pmos_li_top 2.105
set vpc_bottom 2.295
set vpc_top 2.465
# Met1 tracks: inner nodes and rail pairs low; A_N, the two rails and A above the pads
set node_track 0.495
set pair_track 0.82
set a_n_track 1.19
set low_rail_track 1.52
set high_rail_track 1.85
set crossing_y 1.865
set a_track 2.18

# Pad positions off their gates
set a_pad [expr {$g(1) - 0.105}]
set a_n_pad [expr {$g(2) - 0.04}]
set latch_pad [expr {$g(3) + 0.01}]
set b_pad [expr {$g(7) + 0.22}]
set b_n_pad [expr {$b_pad + 0.48}]
set a_right_pad [expr {$g(15) + 0.13}]

# BALANCE
# The dead ends below were set from the extracted balance and pin-load runs at tt and
# ss: each moves one codeword's charge or one input's load by tenths of a percent, so
# change one only with a new run of tests/extracted_balance.tcl and the pin-load test.
# Y_N on the high track left of Y's riser, under A, lifts the A = 1, B = 0 codeword
set y_n_hop_left 0.95
# Y_N on the high track past its riser
set y_n_hop_right 0.8
# Y on the low track past its latch pad
set y_hop_right 0.6
# A_N on its track past its right pad, back on the pair track, up a li1 stub and a
# wider strap, which bring its load to A's
set a_n_right 1.4
set a_n_return 1.25
set a_n_stub 0.35
set a_n_widen 0.045
# B_N's pad poly and pin li1 beyond the pad, which bring its load to B's
set b_n_poly 0.4
set b_n_stub 0.2

# DIFFUSION
minrail::diffusion n [expr {$r(0) - 0.125}] $diffusion_bottom [expr {$r(15) + 0.125}] $diffusion_top
foreach gate {3 14} {
    minrail::diffusion p [expr {$g($gate) - 0.34}] $pmos_bottom [expr {$g($gate) + 0.34}] $pmos_top
}

# GATES
for {set i 1} {$i <= 15} {incr i} {
    minrail::gate n $g($i) $diffusion_bottom $diffusion_top
}
# A and A_N, each gate to its own pad. The left A gate turns out to its pad
# below the pad row, clear of the A_N pad.
minrail::rect poly [expr {$a_pad - 0.135}] $bridge_bottom [expr {$g(1) + 0.075}] $bridge_top
minrail::rect poly [expr {$a_pad - 0.135}] $bridge_bottom [expr {$a_pad + 0.135}] 1.0
minrail::poly_contact $a_pad $pad_y
minrail::poly_wire $g(2) 0.7 $g(2) 1.0
minrail::poly_contact $a_n_pad $pad_y x
minrail::poly_wire $g(12) 0.7 $g(12) 1.0
minrail::poly_contact $g(12) $pad_y x
minrail::poly_wire $g(15) 0.7 $g(15) 1.0
minrail::poly_contact $a_right_pad $pad_y
minrail::rect poly [expr {$g(15) - 0.075}] [expr {$pad_y - 0.165}] $a_right_pad [expr {$pad_y + 0.165}]
# Latch gates run on through their pMOS, contacted below it
foreach gate {3 14} {
    minrail::gate p $g($gate) $pmos_bottom $pmos_top
    minrail::poly_wire $g($gate) 0.7 $g($gate) 2.2
}
minrail::poly_contact $latch_pad $pad_y
minrail::poly_contact $g(14) $pad_y x
# B pair and B_N pair, each joined below the pads over its VPC contact
foreach {left right} {6 7 8 9} {
    minrail::rect poly [expr {$g($left) - 0.075}] $bridge_bottom [expr {$g($right) + 0.075}] $bridge_top
    foreach gate [list $left $right] {
        minrail::rect poly [expr {$g($gate) - 0.075}] 0.7 [expr {$g($gate) + 0.075}] $bridge_bottom
    }
}
minrail::poly_wire $g(7) $bridge_top $g(7) 1.0
minrail::poly_contact $b_pad $pad_y x
minrail::rect poly [expr {$g(7) - 0.075}] [expr {$pad_y - 0.165}] $b_pad [expr {$pad_y + 0.165}]
# The B_N pad rises from its bridge clear of the B pad
minrail::rect poly [expr {$b_n_pad - 0.135}] $bridge_top [expr {$b_n_pad + 0.135}] 1.0
minrail::poly_contact $b_n_pad $pad_y
minrail::rect poly [expr {$b_n_pad - 0.135}] $bridge_top [expr {$b_n_pad + $b_n_poly}] [expr {$pad_y + 0.165}]
# Reset comb above the pads, contacted on one leg
foreach gate {4 5 10 11 13} {
    minrail::poly_wire $g($gate) 0.7 $g($gate) $reset_bar_bottom
}
minrail::rect poly [expr {$g(4) - 0.075}] $reset_bar_bottom [expr {$g(13) + 0.075}] $reset_bar_top
minrail::poly_contact $g(5) $pad_y

# nMOS CONTACTS
# Node and VPC columns reach the low met1 track, rail and m3 columns the pair track
foreach i {0 5 6 8 9 15} {
    minrail::diffusion_contact n $r($i) 0.28 0.61
    minrail::via $r($i) $node_track
}
foreach i {1 3 7 11} {
    minrail::diffusion_contact n $r($i) 0.28 0.61
    minrail::li $r($i) 0.445 $r($i) $pair_track
    minrail::via $r($i) $pair_track
}
# Y_N's contacts are joined on li1 above the ground contact, which the left pads leave no room for
minrail::diffusion_contact n $r(12) 0.28 0.61
minrail::diffusion_contact n $r(14) 0.28 0.61
minrail::li $r(12) 0.445 $r(12) $pair_track $r(14) $pair_track $r(14) 0.445
# Ground contacts sit low, so that a rail jog can pass above them
foreach i {2 4 10 13} {
    minrail::contact n $r($i) $ground_contact_y 0 0.565
}
# VPC's right contact rises over the B_N bridge as the left one does over the B bridge
minrail::rect locali [expr {$r(8) - 0.085}] 0.445 [expr {$r(8) + 0.085}] 0.825
minrail::m1 $r(0) $node_track $r(5) $node_track
minrail::m1 $r(6) $node_track $r(8) $node_track
minrail::m1 $r(9) $node_track $r(15) $node_track
minrail::m1 $r(1) $pair_track $r(3) $pair_track
minrail::m1 $r(7) $pair_track $r(11) $pair_track
# m3 runs on over m1 as far as Y allows, so that m1 and m2 couple to it alike
minrail::m1 [expr {$r(3) + 0.355}] $pair_track $r(7) $pair_track

# pMOS CONTACTS
# Outer contacts are VPC, inner ones the rails
foreach gate {3 14} {
    foreach side {-1 1} {
        minrail::diffusion_contact p [expr {$g($gate) + $side * 0.215}] $pmos_li_bottom $pmos_li_top
    }
}

# VPC
# One riser from the nMOS column to a li1 bar over both pMOS
minrail::rect locali [expr {$r(6) - 0.085}] 0.445 [expr {$r(6) + 0.085}] $vpc_top
foreach x [list [expr {$g(3) - 0.215}] [expr {$g(14) + 0.215}]] {
    minrail::rect locali [expr {$x - 0.085}] $pmos_li_top [expr {$x + 0.085}] $vpc_top
}
minrail::rect locali [expr {$g(3) - 0.3}] $vpc_bottom [expr {$g(14) + 0.3}] $vpc_top

# RAILS
# The rails swap tracks once, so that each runs half its length next to A_N below
# and half next to A above: Y high on the left and low on the right, Y_N the mirror.
# Y_N crosses under Y on li1.
set y_n_rise [expr {$b_pad + 0.8}]
set y_turn [expr {$y_n_rise + 0.355}]
set y_pin [expr {$y_turn + 0.075}]
set y_n_pin [expr {$y_pin + 0.46}]
# Y up the r3 column into the pMOS drain, across and down onto the right latch pad
minrail::rect locali [expr {$r(3) - 0.085}] $pair_track [expr {$r(3) + 0.085}] $pmos_li_top
minrail::rect locali [expr {$g(3) + 0.13}] $pmos_li_bottom $r(3) $pmos_li_top
minrail::rect locali $r(3) [expr {$high_rail_track - 0.085}] [expr {$r(3) + 0.135}] [expr {$high_rail_track + 0.085}]
minrail::via [expr {$r(3) + 0.05}] $high_rail_track
minrail::m1 $r(3) $high_rail_track $y_turn $high_rail_track $y_turn $low_rail_track $g(14) $low_rail_track
minrail::li $g(14) $pad_y $g(14) $low_rail_track
minrail::via $g(14) $low_rail_track
minrail::m1 $g(14) $low_rail_track [expr {$g(14) + $y_hop_right}] $low_rail_track
# Y_N from the left latch pad to the crossing, then up a riser over the right reset gate into the pMOS drain
minrail::li $latch_pad $pad_y $latch_pad $low_rail_track
minrail::via $latch_pad $low_rail_track
minrail::m1 $latch_pad $low_rail_track $y_n_rise $low_rail_track
set hop_x [expr {$latch_pad - 0.4}]
minrail::m1 $latch_pad $low_rail_track $hop_x $low_rail_track $hop_x $high_rail_track
minrail::m1 [expr {$r(3) - 0.31 - $y_n_hop_left}] $high_rail_track [expr {$r(3) - 0.31}] $high_rail_track
minrail::via $y_n_rise $low_rail_track
minrail::li $y_n_rise $low_rail_track $y_n_rise $crossing_y $y_n_pin $crossing_y
minrail::li $y_n_pin 1.16 $y_n_pin $crossing_y
minrail::via $y_n_pin $high_rail_track
minrail::m1 $y_n_pin $high_rail_track [expr {$g(13) + $y_n_hop_right}] $high_rail_track
minrail::via $g(13) $high_rail_track
minrail::rect locali [expr {$g(13) - 0.085}] $jog_bottom [expr {$g(13) + 0.085}] $pmos_li_top
minrail::rect locali $g(13) $pmos_li_bottom [expr {$g(14) - 0.13}] $pmos_li_top

# A_N
foreach x [list $a_n_pad $g(12)] {
    minrail::rect locali [expr {$x - 0.085}] $pad_y [expr {$x + 0.085}] [expr {$a_n_track + 0.085}]
    minrail::via $x $a_n_track
}
set a_n_end [expr {$g(12) + $a_n_right}]
minrail::m1 $a_n_pad $a_n_track $a_n_end $a_n_track $a_n_end $pair_track \
    [expr {$a_n_end - $a_n_return}] $pair_track
minrail::rect metal1 $a_n_pad [expr {$a_n_track - 0.07 - $a_n_widen}] $a_n_end $a_n_track
minrail::li $g(12) $a_n_track $g(12) [expr {$a_n_track + $a_n_stub}]

# A
foreach x [list $a_pad $a_right_pad] {
    minrail::li $x $pad_y $x $a_track
    minrail::via $x $a_track
}
minrail::m1 $a_pad $a_track $a_right_pad $a_track

# PINS
minrail::li $y_pin 1.16 $y_pin $low_rail_track
minrail::via $y_pin $low_rail_track
foreach x [list $a_pad [expr {$a_pad + 0.46}] $b_pad [expr {$b_pad + 0.46}] $g(5)] {
    minrail::li $x 1.16 $x 1.32
}
minrail::li [expr {$b_pad + 0.46}] 1.16 [expr {$b_pad + 0.46}] [expr {1.32 + $b_n_stub}]
minrail::pair_pins A $a_pad $pin_y input
minrail::pair_pins B $b_pad $pin_y input
minrail::pin VPC locali [expr {$r(6) - 0.085}] [expr {$pin_y - 0.165}] [expr {$r(6) + 0.085}] [expr {$pin_y + 0.165}] input
minrail::pin VPC_B locali [expr {$g(5) - 0.085}] [expr {$pin_y - 0.165}] [expr {$g(5) + 0.085}] [expr {$pin_y + 0.165}] input
minrail::power_pins
minrail::pair_pins Y $y_pin $pin_y output
