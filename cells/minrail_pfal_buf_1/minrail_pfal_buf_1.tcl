minrail::begin minrail_pfal_buf_1 9 pfal
# The centre line is a site edge, so that pins 0.23 um either side of it sit on li1 tracks
set centre 2.3

# COLUMNS
# Offsets from the centre line; side -1 holds A and Y, side 1 is its mirror with A_N and Y_N.
# nMOS: VPC | A | Y | latch (gate Y_N) | VGND | reset | Y
# pMOS: Y | latch | VPC, the two drains apart on the centre line
set pin 0.23
set tree 0.24
set rail 0.58
set latch 0.795
set latch_pad 0.92
set leg 0.935
set ground 1.07
set vpc_source 1.26
set reset 1.34
set reset_pad 1.4
set outer 1.555
set reset_riser 1.6
set diffusion_end 1.68

# HEIGHTS
# Every poly contact sits in the npc band at pad_y, clear of psdm.
set pad_y 1.16
set output_y 1.93
set rail_join 0.7
set vpc_bottom 0.495
set vpc_wire 0.45
set vpc_source_via 1.62
set vpc_top_via 2.04
set vpc_top 2.125
set vpc_track 2.27
set ring_y 2.38
set vpc_b_pin_y 2.13
# The cross-couple straps run below and between the input pins, clear of the
# met1 that a router puts on each pin
set low_strap 0.82
set low_via 0.775
set middle_strap 1.545
set low_landing 1.08
set high_landing 1.24

# BALANCE
# Y_N's strap runs over the p-well and Y's over the n-well, and only Y's leg
# passes a VPC leg. The VPC met1 therefore runs on under Y_N's strap to its end,
# and Y's rail li1 runs on past its outer contact by trim. Both lengths were set
# from the extracted balance; each 0.01 um of trim moves the spread by about 0.01%.
set vpc_stub 1.0
set trim 0.29

minrail::mirror_about $centre

# DIFFUSION
minrail::diffusion n [minrail::side_x -1 $diffusion_end] 0.235 [minrail::side_x 1 $diffusion_end] 0.655
foreach side {-1 1} {
    minrail::span pdiff $side [expr {$rail - 0.125}] 1.485 [expr {$vpc_source + 0.125}] 1.905
}

# GATES
# The latch and reset pads step outward, so that the rail's li1 rises beside the latch
foreach side {-1 1} {
    minrail::gate n [minrail::side_x $side $tree] 0.235 0.655
    minrail::poly_wire [minrail::side_x $side $tree] 0.7 [minrail::side_x $side $tree] 1.1
    minrail::poly_contact [minrail::side_x $side $tree] $pad_y
    minrail::gate n [minrail::side_x $side $latch] 0.235 0.655
    minrail::gate p [minrail::side_x $side $latch] 1.485 1.905
    minrail::poly_wire [minrail::side_x $side $latch] 0.7 [minrail::side_x $side $latch] 1.5
    minrail::poly_contact [minrail::side_x $side $latch_pad] $pad_y
    minrail::gate n [minrail::side_x $side $reset] 0.235 0.655
    minrail::poly_wire [minrail::side_x $side $reset] 0.7 [minrail::side_x $side $reset] 1.1
    minrail::poly_contact [minrail::side_x $side $reset_pad] $pad_y
}

# nMOS CONTACTS
minrail::diffusion_contact n $centre 0.28 0.61
foreach side {-1 1} {
    minrail::diffusion_contact n [minrail::side_x $side $rail] 0.28 0.61
    minrail::diffusion_contact n [minrail::side_x $side $outer] 0.28 0.61
    minrail::li [minrail::side_x $side $rail] $rail_join [minrail::side_x $side $outer] $rail_join \
        [minrail::side_x $side $outer] 0.445
    # The ground contact sits low, so that the rail's li1 passes above it
    minrail::contact n [minrail::side_x $side $ground] 0.36
    minrail::span locali $side [expr {$ground - 0.085}] 0 [expr {$ground + 0.085}] 0.445
}
minrail::li [minrail::side_x -1 $outer] $rail_join [minrail::side_x -1 [expr {$outer + $trim}]] $rail_join

# pMOS CONTACTS
foreach side {-1 1} {
    minrail::diffusion_contact p [minrail::side_x $side $rail] 1.53 1.86
    minrail::diffusion_contact p [minrail::side_x $side $vpc_source] 1.53 1.86
    minrail::span locali $side [expr {$vpc_source - 0.085}] 1.53 [expr {$vpc_source + 0.085}] $vpc_top
}

# RAILS AND INPUTS
# Each rail rises on li1 from its nMOS contact to its pMOS drain and turns in to
# its pin beside the centre line. Each input pin lies on its gate's pad.
foreach side {-1 1} {
    minrail::span locali $side [expr {$rail - 0.085}] 0.28 [expr {$rail + 0.085}] 1.86
    minrail::span locali $side [expr {$pin - 0.085}] [expr {$output_y - 0.165}] \
        [expr {$rail + 0.085}] [expr {$output_y + 0.165}]
    minrail::span locali $side [expr {$pin - 0.085}] [expr {$pad_y - 0.165}] \
        [expr {$tree + 0.085}] [expr {$pad_y + 0.165}]
}

# VPC
# The nMOS source on the centre line reaches the right pMOS source on met1 below
# the pins, and a met1 track above the output pins joins the left one.
minrail::via $centre $vpc_bottom
minrail::m1 [minrail::side_x -1 $vpc_stub] $vpc_wire [minrail::side_x 1 $vpc_source] $vpc_wire \
    [minrail::side_x 1 $vpc_source] $vpc_track [minrail::side_x -1 $vpc_source] $vpc_track \
    [minrail::side_x -1 $vpc_source] $vpc_top_via
minrail::via [minrail::side_x 1 $vpc_source] $vpc_source_via y
minrail::via [minrail::side_x -1 $vpc_source] $vpc_top_via
minrail::span metal1 -1 [expr {$vpc_source - 0.145}] $vpc_top_via [expr {$vpc_source + 0.145}] $vpc_track

# CROSS-COUPLE
# Y_N crosses below the input pins and Y between the input and output pins. Each
# lands on the far latch pad from a leg that spans both tracks, so that the two
# legs are mirror images.
minrail::via [minrail::side_x 1 $rail] $low_via
minrail::m1 [minrail::side_x 1 $rail] $low_strap [minrail::side_x -1 $leg] $low_strap \
    [minrail::side_x -1 $leg] $middle_strap
minrail::via [minrail::side_x -1 $latch_pad] $low_landing y
minrail::span metal1 -1 [expr {$latch_pad - 0.115}] $low_strap [expr {$leg - 0.07}] $low_landing
minrail::via [minrail::side_x -1 $rail] $middle_strap y
minrail::m1 [minrail::side_x -1 $rail] $middle_strap [minrail::side_x 1 $leg] $middle_strap \
    [minrail::side_x 1 $leg] $low_strap
minrail::via [minrail::side_x 1 $latch_pad] $high_landing y
minrail::span metal1 1 [expr {$latch_pad - 0.115}] $high_landing [expr {$leg - 0.07}] $middle_strap

# VPC_B
# An li1 ring over the pMOS joins the two reset pads and passes both rails alike,
# because a rail's coupling to VPC_B also costs charge when the reset clears the residue.
foreach side {-1 1} {
    minrail::span locali $side $reset_pad [expr {$pad_y - 0.165}] [expr {$reset_riser + 0.085}] \
        [expr {$pad_y + 0.165}]
}
minrail::li [minrail::side_x -1 $reset_riser] $pad_y [minrail::side_x -1 $reset_riser] $ring_y \
    [minrail::side_x 1 $reset_riser] $ring_y [minrail::side_x 1 $reset_riser] $pad_y

# PINS
# VPC and VPC_B are labelled where a router's mcon clears the cell's met1
minrail::pair_pins A [minrail::side_x -1 $pin] $pad_y input
minrail::pin VPC locali [expr {[minrail::side_x -1 $vpc_source] - 0.085}] 1.53 \
    [expr {[minrail::side_x -1 $vpc_source] + 0.085}] 1.86 input
minrail::pin VPC_B locali [expr {[minrail::side_x 1 $reset_riser] - 0.085}] [expr {$vpc_b_pin_y - 0.165}] \
    [expr {[minrail::side_x 1 $reset_riser] + 0.085}] [expr {$vpc_b_pin_y + 0.165}] input
minrail::power_pins
minrail::pair_pins Y [minrail::side_x -1 $pin] $output_y output
