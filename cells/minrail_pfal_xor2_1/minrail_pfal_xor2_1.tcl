minrail::begin minrail_pfal_xor2_1 13 pfal
set centre 2.99

# COLUMNS
# Offsets from the centre line; side -1 is drawn as listed, side 1 is its mirror.
# VPC | A | m1 | reset | VGND | reset | Y_N | B | m1 | B_N | Y | latch (gate Y_N) | VGND
# B and B_N gate neighbouring devices, so that their pads and pins sit side by side.
set tree 0.215
set inner_node 0.43
set reset_inner 0.645
set reset_ground 0.86
set reset_outer 1.075
set cross_node 1.29
set b_gate 1.595
set outer_node 1.81
set b_n_gate 2.025
set rail_node 2.275
set latch 2.49
set ground 2.705
set diffusion_end 2.83

# PADS AND RISERS
# Poly pads sit 0.48 apart or more, with 0.68 between the two pads on either
# side of a rail riser.
set tree_pad 0.24
set reset_pad 0.86
set b_pad 1.54
set b_n_pad 2.02
set latch_pad 2.70
set cross_riser 1.2
set rail_riser 2.36
# The A pads are 0.48 apart, so the A pins straddle the centre line half a
# track off the li1 grid; on the grid, pads 0.68 apart would meet the reset bridges.
set a_pin 0.23
# VPC_B's pin stands right of its pad, where a router's via clears VPC's column
set vpc_b_pin 2.16
# B_N rises as far inboard of the rail riser as the B pad allows
set b_n_leg 1.96
# VPC rises on met1 between the reset pad and the rail via
set vpc_column 1.2
set rail_via 2.0

# HEIGHTS
# Every poly contact sits in the npc band at pad_y, clear of psdm.
set pad_y 1.16
set strap_y 0.495
set vpc_centre_via 0.72
set vpc_track 0.82
set vpc_top 2.225
set low_rail 1.58
set high_rail 2.08
set pin_y 2.0
# VPC's pin stands on the side 1 pMOS source, below VPC's via
set vpc_pin_y 1.745
set bridge_bottom 0.73
set bridge_top 0.88
set reset_bar 1.61
# B rises while VPC_B is high, so its coupling to VPC_B takes charge back from
# VPC_B; the B loop is drawn as far above the reset comb as the B_N loop allows.
set b_bar 2.18
set b_n_bar 2.54

# TWIST
# Y drops from the high track to the low one on li1 at twist_y_column; Y_N
# crosses it on met1 from the low track to the high one.
set twist_y_column -0.46
# Y_N's met1 couples to VPC, which costs charge when Y evaluates; its start is
# set from the extracted balance, as close to the VPC column as spacing allows.
set twist_start -0.845
set twist_end 0.44

# TRIMS
# B's gate faces a reset gate and B_N's a latch gate, as in every mirror strip
# that puts the two side by side, so only B couples to VPC_B. A met1 strip of B
# beside VPC gives B as much coupling to VPC, which draws charge when B falls
# to the spacer while VPC is high.
set b_trim_column 1.48
set b_trim_y 1.945
# Length set from the extracted balance
set b_trim_end 2.15
# The strip of B shields m1 from VPC, so m2's half of the low VPC track runs
# higher, away from m2's strap; the height is set from the extracted balance.
set vpc_step 0.6
set vpc_track_m2 1.3

minrail::mirror_about $centre

# DIFFUSION
minrail::diffusion n [minrail::side_x -1 $diffusion_end] 0.235 [minrail::side_x 1 $diffusion_end] 0.655
foreach side {-1 1} {
    minrail::span pdiff $side [expr {$rail_node - 0.125}] 2.035 $diffusion_end 2.455
}

# GATES
foreach side {-1 1} {
    foreach offset [list $tree $reset_inner $reset_outer $b_gate $b_n_gate $latch] {
        minrail::gate n [minrail::side_x $side $offset] 0.235 0.655
    }
    # A and A_N
    minrail::poly_wire [minrail::side_x $side $tree] 0.7 [minrail::side_x $side $tree] $pad_y
    minrail::poly_contact [minrail::side_x $side $tree_pad] $pad_y
    # Reset pair joined over its ground node below the band, then up through the pad to the comb
    minrail::span poly $side [expr {$reset_inner - 0.075}] $bridge_bottom [expr {$reset_outer + 0.075}] $bridge_top
    foreach offset [list $reset_inner $reset_outer] {
        minrail::span poly $side [expr {$offset - 0.075}] 0.7 [expr {$offset + 0.075}] $bridge_top
    }
    minrail::span poly $side [expr {$reset_pad - 0.135}] $bridge_top [expr {$reset_pad + 0.135}] 1.0
    minrail::poly_contact [minrail::side_x $side $reset_pad] $pad_y
    minrail::poly_wire [minrail::side_x $side $reset_pad] $pad_y [minrail::side_x $side $reset_pad] $reset_bar
    # B, up through its pad to the inner loop
    minrail::poly_wire [minrail::side_x $side $b_gate] 0.7 [minrail::side_x $side $b_gate] $pad_y
    minrail::poly_contact [minrail::side_x $side $b_pad] $pad_y
    minrail::poly_wire [minrail::side_x $side $b_pad] $pad_y [minrail::side_x $side $b_pad] $b_bar
    # B_N, up through its pad to the outer loop, inboard of the pMOS
    minrail::poly_wire [minrail::side_x $side $b_n_gate] 0.7 [minrail::side_x $side $b_n_gate] $pad_y
    minrail::poly_contact [minrail::side_x $side $b_n_pad] $pad_y
    minrail::poly_wire [minrail::side_x $side $b_n_leg] $pad_y [minrail::side_x $side $b_n_leg] $b_n_bar
    # Latch, through to its pMOS, contacted outboard
    minrail::gate p [minrail::side_x $side $latch] 2.035 2.455
    minrail::poly_wire [minrail::side_x $side $latch] 0.7 [minrail::side_x $side $latch] 2.0
    minrail::poly_contact [minrail::side_x $side $latch_pad] $pad_y
    minrail::span poly $side $latch 0.995 $latch_pad 1.325
}
# Reset comb inside the B loop, B loop inside the B_N loop
minrail::poly_wire [minrail::side_x -1 $reset_pad] $reset_bar [minrail::side_x 1 $reset_pad] $reset_bar
minrail::poly_wire [minrail::side_x -1 $b_pad] $b_bar [minrail::side_x 1 $b_pad] $b_bar
minrail::poly_wire [minrail::side_x -1 $b_n_leg] $b_n_bar [minrail::side_x 1 $b_n_leg] $b_n_bar

# nMOS CONTACTS
minrail::diffusion_contact n $centre 0.28 0.61
foreach side {-1 1} {
    foreach offset [list $inner_node $reset_ground $cross_node $outer_node $rail_node $ground] {
        minrail::diffusion_contact n [minrail::side_x $side $offset] 0.28 0.61
    }
    minrail::li [minrail::side_x $side $reset_ground] 0 [minrail::side_x $side $reset_ground] 0.445
    minrail::li [minrail::side_x $side $ground] 0 [minrail::side_x $side $ground] 0.445
    # m1 and m2 on their own side
    minrail::via [minrail::side_x $side $inner_node] $strap_y
    minrail::via [minrail::side_x $side $outer_node] $strap_y
    minrail::m1 [minrail::side_x $side $inner_node] $strap_y [minrail::side_x $side $outer_node] $strap_y
}

# VPC
# Low met1 from the tree node, up each side and out to the pMOS source
minrail::li $centre 0.445 $centre $vpc_centre_via
minrail::via $centre $vpc_centre_via
minrail::m1 $centre $vpc_centre_via $centre $vpc_track
minrail::m1 [minrail::side_x -1 $vpc_column] $vpc_track [minrail::side_x 1 $vpc_step] $vpc_track \
    [minrail::side_x 1 $vpc_step] $vpc_track_m2 [minrail::side_x 1 $vpc_column] $vpc_track_m2
foreach side {-1 1} {
    minrail::m1 [minrail::side_x $side $vpc_column] $vpc_track [minrail::side_x $side $vpc_column] $vpc_top \
        [minrail::side_x $side $ground] $vpc_top
    minrail::diffusion_contact p [minrail::side_x $side $rail_node] 2.08 2.41
    minrail::diffusion_contact p [minrail::side_x $side $ground] 2.08 2.41
    # The source li1 reaches down to VPC's pin on side 1, and as far as the latch
    # pad's li1 allows on side -1, so that the two rails see nearly the same VPC
    set source_bottom [expr {$side == 1 ? $vpc_pin_y - 0.165 : $low_rail + 0.085 + 0.17}]
    minrail::span locali $side [expr {$ground - 0.085}] $source_bottom [expr {$ground + 0.085}] 2.41
    minrail::via [minrail::side_x $side $ground] $vpc_top
}

# RAILS
# Each rail runs on the low track on one side and on the high track on the other,
# so that both see the same neighbours. Side -1: Y_N low, Y high; side 1: the mirror.
foreach side {-1 1} {
    # Cross node up to the low track, then on met1 over the rail riser to the latch pad
    minrail::li [minrail::side_x $side $cross_riser] 0.445 [minrail::side_x $side $cross_riser] $low_rail \
        [minrail::side_x $side $rail_via] $low_rail
    minrail::via [minrail::side_x $side $rail_via] $low_rail
    if {$side == 1} {
        # The met1 drops over the riser to the latch pad at pad height, which
        # leaves the column above the pad to VPC's pin
        minrail::m1 [minrail::side_x $side $rail_via] $low_rail [minrail::side_x $side $rail_riser] $low_rail \
            [minrail::side_x $side $rail_riser] $pad_y [minrail::side_x $side $latch_pad] $pad_y
        minrail::via [minrail::side_x $side $latch_pad] $pad_y y
    } else {
        # The met1 stays on the low track here. Dropped on this side too, it
        # couples Y_N to the strip of B, and the extracted spread at tt rose
        # from 0.24% to 0.65%.
        minrail::m1 [minrail::side_x $side $rail_via] $low_rail [minrail::side_x $side $latch_pad] $low_rail
        minrail::via [minrail::side_x $side $latch_pad] $low_rail
        minrail::li [minrail::side_x $side $latch_pad] $pad_y [minrail::side_x $side $latch_pad] $low_rail
    }
    # Rail node up to its pMOS drain and the high track
    minrail::li [minrail::side_x $side $rail_riser] 0.445 [minrail::side_x $side $rail_riser] 2.245
    # li1 fills the corner between the riser and the drain contact, which would be a notch
    minrail::span locali $side [expr {$rail_node - 0.085}] 2.08 [expr {$rail_riser + 0.085}] 2.41
}
# Y: high track on side -1, down to the low track and on along it to side 1
minrail::li [minrail::side_x -1 $rail_riser] $high_rail [expr {$centre + $twist_y_column}] $high_rail \
    [expr {$centre + $twist_y_column}] $low_rail [minrail::side_x 1 $cross_riser] $low_rail
# Y_N: low track on side -1, met1 over Y, high track on side 1
minrail::li [minrail::side_x -1 $cross_riser] $low_rail [expr {$centre + $twist_start}] $low_rail
minrail::via [expr {$centre + $twist_start}] $low_rail
minrail::m1 [expr {$centre + $twist_start}] $low_rail [expr {$centre + $twist_end}] $low_rail \
    [expr {$centre + $twist_end}] $high_rail
minrail::via [expr {$centre + $twist_end}] $high_rail y
minrail::li $centre $high_rail [minrail::side_x 1 $rail_riser] $high_rail
minrail::li $centre [expr {$pin_y - 0.165 + 0.085}] $centre $high_rail

# INPUT LEADS
# Each pin box widens the li1 of its pad to the pin's column
proc lead {pin pad} {
    minrail::rect locali [expr {min($pin, $pad) - 0.085}] [expr {$::pad_y - 0.165}] \
        [expr {max($pin, $pad) + 0.085}] [expr {$::pad_y + 0.165}]
}
lead [minrail::side_x -1 $a_pin] [minrail::side_x -1 $tree_pad]
lead [minrail::side_x 1 $a_pin] [minrail::side_x 1 $tree_pad]
lead [expr {[minrail::side_x 1 $b_pad] + 0.46}] [minrail::side_x 1 $b_n_pad]
lead $vpc_b_pin [minrail::side_x -1 $reset_pad]

# TRIMS
# B beside VPC, on the side where B has no pin
minrail::via [minrail::side_x -1 $b_pad] $pad_y y
minrail::m1 [minrail::side_x -1 $b_trim_column] $pad_y [minrail::side_x -1 $b_trim_column] $b_trim_y \
    [minrail::side_x -1 $b_trim_end] $b_trim_y

# PINS
minrail::pair_pins A [minrail::side_x -1 $a_pin] $pad_y input
minrail::pair_pins B [minrail::side_x 1 $b_pad] $pad_y input
set vpc_pin [minrail::side_x 1 $ground]
minrail::pin VPC locali [expr {$vpc_pin - 0.085}] [expr {$vpc_pin_y - 0.165}] \
    [expr {$vpc_pin + 0.085}] [expr {$vpc_pin_y + 0.165}] input
minrail::pin VPC_B locali [expr {$vpc_b_pin - 0.085}] [expr {$pad_y - 0.165}] \
    [expr {$vpc_b_pin + 0.085}] [expr {$pad_y + 0.165}] input
minrail::power_pins
minrail::pair_pins Y [expr {$centre + $twist_y_column}] $pin_y output
