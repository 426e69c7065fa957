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
set ground_contact_y 0.40
set bridge_bottom 0.73
set bridge_top 0.88
set pad_y 1.16
set pin_y 1.24
set jog_bottom 0.735
set reset_bar_bottom 1.535
set reset_bar_top 1.685
set pmos_bottom 1.485
set pmos_top 1.905
set pmos_li_bottom 1.53
set pmos_li_top 1.935
set a_bar_bottom 2.245
set a_bar_top 2.395
set a_n_bottom 2.295
set a_n_top 2.465
# Met1 tracks: inner nodes and m3 low, the pins in the pad row, the rails
# and VPC above it. Met1 in the pad row is kept to the cell's ends.
set node_track 0.495
set pair_track 0.82
set band_via 1.19
set low_rail_track 1.55
set high_rail_track 1.89
set vpc_track 2.225
set vpc_contact_via 1.85

# TUNING
# VPC's pair track runs on over m1 to this x, and m1's strap is widened up
# towards it. Their coupling is charged only when A is high and B low, the
# evaluation that is otherwise the lightest. Both are set from the extracted
# balance.
set vpc_left_end 0.33
set m1_strap_top 0.61
# The B_N pad's poly runs on to the right by this much, so that B_N loads its
# driver as B does.
set b_n_poly 0.4
# A_N's right riser stands this far left of its gate, away from Y_N's riser,
# and its left riser jogs over the A column, away from VPC.
set a_n_right_shift 0.15
set a_n_jog 1.66
set a_n_left_end 0.42
# VPC leaves the left pMOS on a column clear of A_N's pin
set vpc_column 1.24
# Y_N's via beside the left latch pad, clear of that column
set latch_via [expr {$vpc_column + 0.325}]

# Pad positions off their gates
set a_pad [expr {$g(1) - 0.105}]
set a_n_pad [expr {$g(2) - 0.04}]
set latch_pad [expr {$g(3) + 0.1}]
set y_riser [expr {$latch_via + 0.34}]
set b_pad [expr {$g(7) + 0.21}]
set b_n_pad [expr {$b_pad + 0.48}]
set a_right_leg [expr {$g(15) + 0.235}]
# The pMOS sit low, below the A bar, each clear of the reset comb and of A_N
set left_pmos [expr {$g(3) + 0.07}]
set right_pmos [expr {$g(14) + 0.06}]

# DIFFUSION
minrail::diffusion n [expr {$r(0) - 0.125}] $diffusion_bottom [expr {$r(15) + 0.125}] $diffusion_top
foreach x [list $left_pmos $right_pmos] {
    minrail::diffusion p [expr {$x - 0.34}] $pmos_bottom [expr {$x + 0.34}] $pmos_top
}

# GATES
for {set i 1} {$i <= 15} {incr i} {
    minrail::gate n $g($i) $diffusion_bottom $diffusion_top
}
# A runs as one poly bar across the top, on legs at the two ends; its left gate
# turns out to its pad below the pad row, clear of the A_N pad, and its right
# gate turns out to the cell edge, clear of the pMOS
minrail::rect poly [expr {$a_pad - 0.135}] $bridge_bottom [expr {$g(1) + 0.075}] $bridge_top
minrail::rect poly [expr {$a_pad - 0.135}] $bridge_bottom [expr {$a_pad + 0.135}] 1.0
minrail::poly_contact $a_pad $pad_y
minrail::rect poly [expr {$a_pad - 0.075}] $pad_y [expr {$a_pad + 0.075}] $a_bar_top
minrail::rect poly [expr {$g(15) - 0.075}] $bridge_bottom [expr {$a_right_leg + 0.075}] $bridge_top
minrail::rect poly [expr {$a_right_leg - 0.075}] $bridge_bottom [expr {$a_right_leg + 0.075}] $a_bar_top
minrail::rect poly [expr {$a_pad - 0.075}] $a_bar_bottom [expr {$a_right_leg + 0.075}] $a_bar_top
minrail::poly_wire $g(2) 0.7 $g(2) 1.0
minrail::poly_contact $a_n_pad $pad_y x
minrail::poly_wire $g(12) 0.7 $g(12) 1.0
minrail::poly_contact $g(12) $pad_y x
# Latch gates run on through their pMOS, contacted below it
foreach gate {3 14} x [list $left_pmos $right_pmos] {
    minrail::gate p $x $pmos_bottom $pmos_top
    minrail::rect poly [expr {$g($gate) - 0.075}] 0.7 [expr {$g($gate) + 0.075}] [expr {$pmos_bottom - 0.13}]
    minrail::rect poly [expr {min($g($gate), $x) - 0.075}] 1.2 [expr {max($g($gate), $x) + 0.075}] [expr {$pmos_bottom - 0.13}]
}
minrail::poly_contact $latch_pad $pad_y x
# The left latch pad's li1 reaches right under Y_N's via
minrail::rect locali $latch_pad 1.075 [expr {$latch_via + 0.085}] [expr {$band_via + 0.085}]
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
# Node and VPC columns reach the low met1 track, m3 columns the pair track
foreach i {0 5 6 8 9 15} {
    minrail::diffusion_contact n $r($i) 0.28 0.61
    minrail::via $r($i) $node_track
}
foreach i {7 11} {
    minrail::diffusion_contact n $r($i) 0.28 0.61
    minrail::li $r($i) 0.445 $r($i) $pair_track
    minrail::via $r($i) $pair_track
}
# Each rail's two contacts are joined on li1 above a ground contact
minrail::diffusion_contact n $r(1) 0.28 0.61
minrail::diffusion_contact n $r(3) 0.28 0.61
minrail::li $r(1) 0.445 $r(1) $pair_track $r(3) $pair_track $r(3) 0.445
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
minrail::rect metal1 $r(0) $node_track $r(5) $m1_strap_top
minrail::m1 $r(6) $node_track $r(8) $node_track
minrail::m1 $r(9) $node_track $r(15) $node_track
minrail::rect metal1 $r(9) 0.38 $r(15) $node_track
minrail::m1 $r(7) $pair_track $r(11) $pair_track

# pMOS CONTACTS
# Outer contacts are VPC, inner ones the rails
foreach x [list $left_pmos $right_pmos] {
    foreach side {-1 1} {
        minrail::diffusion_contact p [expr {$x + $side * 0.215}] $pmos_li_bottom $pmos_li_top
    }
}

# VPC
# From the nMOS column on the pair track to the left pMOS, up a column at the
# strip's left end to the track above the rails, and down the right pMOS on li1
set right_vpc [expr {$right_pmos + 0.215}]
minrail::rect locali [expr {$r(6) - 0.085}] 0.445 [expr {$r(6) + 0.085}] [expr {$pin_y + 0.165}]
minrail::m1 $r(6) $node_track $r(6) $pair_track $vpc_column $pair_track $vpc_column $vpc_track $right_vpc $vpc_track
minrail::m1 $vpc_column $pair_track $vpc_left_end $pair_track
minrail::via $vpc_column $vpc_contact_via
minrail::rect locali [expr {$right_vpc - 0.085}] $pmos_li_bottom [expr {$right_vpc + 0.085}] [expr {$vpc_track + 0.085}]
minrail::via $right_vpc $vpc_track

# RAILS
# Y runs high on the left and low on the right, Y_N the mirror, so that each
# runs about half its length next to VPC. Y crosses under Y_N on li1 and
# drops into its pin; Y_N's pin rises to its high track one site right. The
# crossing sits where the two rails share the high track about equally.
set y_pin [expr {$b_pad + 0.92}]
set y_n_pin [expr {$y_pin + 0.46}]
set y_down [expr {$y_pin - 0.71}]
set y_n_up [expr {$y_pin - 0.355}]
# Y up a riser beside r3 into the pMOS drain, then high
minrail::rect locali [expr {$r(3) - 0.085}] $jog_bottom [expr {$y_riser + 0.085}] 0.905
minrail::rect locali [expr {$y_riser - 0.085}] $jog_bottom [expr {$y_riser + 0.085}] [expr {$high_rail_track + 0.085}]
minrail::rect locali [expr {$left_pmos + 0.13}] $pmos_li_bottom [expr {$y_riser + 0.085}] $pmos_li_top
minrail::via $y_riser $high_rail_track
minrail::m1 $y_riser $high_rail_track $y_down $high_rail_track
minrail::via $y_down $high_rail_track
minrail::li $y_down $high_rail_track $y_pin $high_rail_track
minrail::rect locali [expr {$y_pin - 0.085}] [expr {$pin_y - 0.165}] [expr {$y_pin + 0.085}] [expr {$high_rail_track + 0.085}]
minrail::via $y_pin $low_rail_track
minrail::m1 $y_pin $low_rail_track $g(14) $low_rail_track $g(14) $band_via
minrail::rect locali [expr {$g(14) - 0.085}] $pad_y [expr {$g(14) + 0.085}] [expr {$band_via + 0.085}]
minrail::via $g(14) $band_via
# Y_N from beside the left latch pad, low, up before Y's pin and high into a
# riser over the right reset gate, which joins its pMOS drain
minrail::via $latch_via $band_via y
minrail::m1 $latch_via $band_via $latch_via $low_rail_track $y_n_up $low_rail_track $y_n_up $high_rail_track $g(13) $high_rail_track
minrail::via $g(13) $high_rail_track
minrail::rect locali [expr {$g(13) - 0.085}] $jog_bottom [expr {$g(13) + 0.085}] [expr {$high_rail_track + 0.085}]
minrail::rect locali $g(13) $pmos_li_bottom [expr {$right_pmos - 0.13}] $pmos_li_top
minrail::rect locali [expr {$y_n_pin - 0.085}] [expr {$pin_y - 0.165}] [expr {$y_n_pin + 0.085}] [expr {$high_rail_track + 0.085}]
minrail::via $y_n_pin $high_rail_track

# A_N
# A li1 bar at the top, on a riser from each pad
set a_n_right_riser [expr {$g(12) - $a_n_right_shift}]
minrail::li $a_n_right_riser $pad_y $g(12) $pad_y
minrail::rect locali [expr {$a_n_right_riser - 0.085}] $pad_y [expr {$a_n_right_riser + 0.085}] $a_n_top
set a_n_left_riser [expr {$a_n_pad - 0.08}]
minrail::rect locali [expr {$a_n_left_riser - 0.085}] $pad_y [expr {$a_n_left_riser + 0.085}] $a_n_jog
minrail::li $a_n_left_riser $a_n_jog $a_n_left_end $a_n_jog $a_n_left_end [expr {$a_n_top - 0.085}]
minrail::rect locali [expr {min($a_n_left_riser, $a_n_left_end) - 0.085}] $a_n_bottom [expr {$a_n_right_riser + 0.085}] $a_n_top

# PINS
foreach x [list $a_pad [expr {$a_pad + 0.46}] $b_pad [expr {$b_pad + 0.46}] $g(5)] {
    minrail::li $x 1.16 $x 1.32
}
minrail::pair_pins A $a_pad $pin_y input
minrail::pair_pins B $b_pad $pin_y input
minrail::pin VPC locali [expr {$r(6) - 0.085}] [expr {$pin_y - 0.165}] [expr {$r(6) + 0.085}] [expr {$pin_y + 0.165}] input
minrail::pin VPC_B locali [expr {$g(5) - 0.085}] [expr {$pin_y - 0.165}] [expr {$g(5) + 0.085}] [expr {$pin_y + 0.165}] input
minrail::power_pins
minrail::pair_pins Y $y_pin $pin_y output
