Cells of release 1
==================

This note describes the circuits and layouts of the four cells drawn so far. The architecture note sets the design; here we record how each cell was drawn and where it departs from the plan.

Row and template
----------------

Every cell is a Magic Tcl generator in cells/CELL/CELL.tcl, painted on tech/template.tcl. The template holds the numbers of the sky130_fd_sc_hd row, read from the kit's cells: the 0.46 x 2.72 um site, met1 rails 0.48 um wide with li1 under them, nwell from 1.305 um, and nsdm, psdm, hvtp and npc bands at the kit's heights. The implant and npc bands run the full width of the cell as mask hints, so that any abutment meets the same edges as an hd cell. No cell has a well tap; the kit's tapvpwrvgnd_1 taps the rows.

Two process rules shape every layout.

- A poly contact must stay 0.11 um outside psdm (licon.9). The psdm band starts at 1.355 um, so every poly contact sits in the npc band or below it. Neither DRC deck checks this rule, so each generator keeps it by construction.
- Two gates at the 0.46 um pitch cannot both have a poly pad at the same height, and a pad blocks li1 on both neighbouring contact columns. The generators therefore either widen a gate-to-contact pitch where a contact column carries a full li1 strap, or lead the strap off its contact column on li1 before it rises.

Ports are labelled in the schematic's port order, on li1. The supply labels cover the met1 rails and the wells.

- In the PFAL cells the two pins of each rail pair sit side by side at one height, the complement one li1 track (0.46 um) to the right of the true rail, and the LEF allows flips about the x axis only (SYMMETRY X). Each LEF pin is the labelled li1 box alone (0.17 x 0.33 um), written by ``lef write -pinonly``, and the rest of its net is an obstruction. Both routes of a pair then start at the same place in the cell. tests/pair_pins_test.tcl checks the committed LEF files against this rule.
- In the VPC driver a LEF pin is the whole connected shape of its net, as Magic writes it by default.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Sites
     - Budget
     - Area (um2)
     - Kit cell for comparison
   * - minrail_pfal_buf_1
     - 8
     - 9
     - 9
     - 11.261
     - and2_1, 6.256 um2
   * - minrail_pfal_xor2_1
     - 14
     - 13
     - 13
     - 16.266
     - xor2_1, 8.758 um2
   * - minrail_pfal_and2_1
     - 17
     - 16
     - 14
     - 20.019
     - and2_1, 6.256 um2
   * - minrail_vpcdrv_2
     - 18
     - 13
     - none
     - 16.266
     - buf_2 output stage

PFAL BUF
~~~~~~~~

The six nMOS form one strip, Y | reset | VGND | latch | Y | A | VPC | A_N | Y_N | latch | VGND | reset | Y_N, which is mirror-symmetric about the VPC contact. The centre line is the site edge at x = 2.30 um, one site right of the cell's middle, so that a pin 0.23 um either side of it sits on an li1 track. The pMOS row is split on the centre line. Each latch pMOS has its drain on the inner side, in the column where the rail's li1 rises from its nMOS contact, and its VPC source on the outer side. Each latch gate runs on through its pMOS, and the latch and reset pads step outward from their gates so that the rail can rise beside the latch.

Each pair's two pins are mirror images about the centre line, with the complement on the right. The input pins lie on the tree gates' pads. Each rail turns in from its column to its pin, in the gap between the two pMOS drains.

.. list-table::
   :header-rows: 1

   * - Pin
     - Centre x (um)
     - Centre y (um)
     - Drawn on
   * - A
     - 2.07
     - 1.16
     - pad of the A gate
   * - A_N
     - 2.53
     - 1.16
     - pad of the A_N gate
   * - VPC
     - 1.04
     - 1.695
     - left pMOS source contact
   * - VPC_B
     - 3.90
     - 2.13
     - right riser of the reset ring
   * - Y
     - 2.07
     - 1.93
     - li1 from Y's column
   * - Y_N
     - 2.53
     - 1.93
     - li1 from Y_N's column

The wiring between the pins runs as follows.

- VPC leaves the nMOS source on met1 below the input pins, rises at the right pMOS source, and crosses back on met1 above the output pins to the left pMOS source.
- The cross-couple straps are met1. Y_N crosses below the input pins and Y between the input and output pins. Each lands on the far latch pad from a leg that spans both strap heights, so that the two legs are mirror images.
- The two reset gates are joined by an li1 ring over the pMOS. We chose li1 over a met1 strap because a met1 strap would run beside one rail's strap only, and a rail's coupling to VPC_B costs charge when VPC_B clears the residue.

The straps and vias leave room for a router's mcon and its met1 pad on every pin, and tests/pin_access_test.tcl holds the committed LEF to that.

The two straps cannot be mirror images, because each rail crosses the centre line on the same layer. Y_N's strap runs over the p-well and Y's over the n-well, and only Y's leg runs beside a VPC leg. Two dead ends even this out. The VPC met1 below the input pins runs on below Y_N's strap to its end, and Y's rail li1 runs on 0.29 um past its outer contact. Both lengths were set from the extracted balance, which moves by about 0.01% for each 0.01 um of the li1 end.

We ran tests/extracted_balance.tcl after ``make all``, on commit 19dd0ca for the earlier drawing with mirrored pins and on commit d7567ce for this one.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Commit
     - tt charge (fC)
     - tt spread
     - ss charge (fC)
     - ss spread
   * - mirrored pins
     - 19dd0ca
     - 18.457
     - 0.001%
     - 16.780 to 16.784
     - 0.024%
   * - pairs side by side
     - d7567ce
     - 19.464 to 19.465
     - 0.003%
     - 17.549
     - 0.002%

The redrawn gate draws 1.0 fC more at tt. VPC's met1 now runs beside VGND below the pins and beside VPWR above them, and in the extracted netlists VPC's coupling to nets other than the rails grew from 0.29 fF to 1.06 fF, about 1.4 fC at 1.8 V. This charge is the same for every vector, but the VPC driver carries it.

PFAL XOR2
~~~~~~~~~

The twelve nMOS form one strip, mirror-symmetric about the VPC contact. From the centre outward on the A side it reads VPC | A | m1 | reset | VGND | reset | Y_N | B | m1 | B_N | Y | latch | VGND, and the A_N side is its mirror with m2 for m1 and Y and Y_N exchanged. B and B_N gate neighbouring devices, so their pads stand 0.48 um apart and their pins can sit side by side on the A_N side. Only the rails, B, B_N and VPC_B cross the centre line.

- Each reset pair is joined below the npc band and rises through its pad into a poly comb. The B loop runs over the comb and the B_N loop over the B loop.
- Each rail runs on the low track on one side and on the high track on the other. At the centre Y drops from the high track to the low one on li1 and Y_N crosses it on met1. The output pins stand at that crossing.
- Each rail hops from the low track to its latch pad on met1, over the other rail's riser. On the A_N side the hop drops over the riser and meets the latch pad at pad height, which leaves the column above the pad to the VPC pin. On the A side the hop stays on the low track. In a trial with the hop dropped on both sides, it coupled Y_N to the strip of B, and the extracted spread at tt rose from 0.24% to 0.65%.
- VPC leaves the tree contact on met1, runs out low on each side, rises between the reset pad and the rail via, and reaches the pMOS sources along the top.
- B's gate stands 0.09 um further from Y_N's contact than the least pitch. This leaves room to cut the strip at the Y reset device, which the removed-reset test bug does.

The LEF allows flips about the x axis only, and its pins are the labelled boxes below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Centre x (um)
     - Centre y (um)
     - On the li1 track
   * - A, A_N
     - 2.76, 3.22
     - 1.16
     - no, half a track off
   * - B, B_N
     - 4.53, 4.99
     - 1.16
     - no, 0.16 um off
   * - Y, Y_N
     - 2.53, 2.99
     - 2.00
     - yes
   * - VPC
     - 5.695
     - 1.745
     - no
   * - VPC_B
     - 2.16
     - 1.16
     - no

The A pads are 0.48 um apart, the least that poly spacing allows, so the A pins straddle the centre line. Pins on the li1 track would need pads 0.68 um apart, and the outer pad would then meet the corner of the reset bridge. The B pins stand on their pads, whose places are fixed by the rail riser between the reset pad and the B pad.

The VPC pin stands on the li1 of the pMOS source on the A_N side, which runs down below VPC's via. On the A side the source li1 runs down as far as the latch pad's li1 allows, so that the two rails see nearly the same VPC. The VPC_B pin stands 0.03 um right of its pad, on li1 widened from the pad, so that a router's met1 pad clears VPC's column. Earlier the VPC pin stood on the tree contact at the centre, where no via fits between the VGND rail and the cell's own VPC met1, and the VPC_B pin stood on its pad.

tests/pin_access_test.tcl passes this cell. The table gives the via places that its search finds on the LEF of commit bbe5877 (5 nm steps, both via orientations), counted with a copy of its procedures. A pair's column counts the places that its complement can also take 0.46 um to the right.

.. list-table::
   :header-rows: 1

   * - Pin
     - Via places
     - Shared with the pair
   * - A, A_N
     - 31, 31
     - 31
   * - B, B_N
     - 33, 48
     - 21
   * - Y, Y_N
     - 63, 63
     - 63
   * - VPC
     - 35 (0 on bacfcc5)
     - none
   * - VPC_B
     - 16 (2 on bacfcc5)
     - none

In every mirror-symmetric strip that sets B and B_N side by side, one of the two gates faces a reset gate and the other a latch gate. We listed every such order of the twelve devices to check this. Here B's gate faces a reset gate across Y_N's contact, so B couples to VPC_B by 0.16 fF in the extracted netlist and B_N does not. The inputs rise while VPC_B is high, so every cycle with b = 1 returns that charge to VPC_B, about 0.3 fC at tt. We offset it on the side where B has no pin.

- A met1 strip of B runs beside the VPC column and under the top VPC track. Its coupling to VPC is charged when B falls to the spacer while VPC is high. Its length is set from the extracted balance.
- The strip shields m1 from VPC, so m2's half of the low VPC track runs higher, away from m2's strap. Its height is set from the extracted balance.
- The B loop runs as far above the reset comb as the B_N loop allows.
- Y_N's met1 couples to VPC, which costs charge when Y evaluates. Its crossing starts as close to the VPC column as met1 spacing allows.

The figures below are from ``make all`` and ``tclsh tests/extracted_balance.tcl`` (ideal VPC and VPC_B, 2 fF on each rail), on commit 19dd0ca for the drawing with mirrored pins and on commit 1a3b8b8 for the pairs side by side. The tree of commit bbe5877, with the moved VPC pin, holds no AND2 layout and the script stops without one, so there we built the other three cells with ``make CELLS="minrail_pfal_buf_1 minrail_pfal_xor2_1 minrail_vpcdrv_2" all`` and ran the script's procedures on the XOR2 alone.

.. list-table::
   :header-rows: 1

   * - Drawing
     - tt charge (fC)
     - tt spread
     - ss charge (fC)
     - ss spread
   * - Mirrored pins (19dd0ca)
     - 24.360 to 24.383
     - 0.096%
     - 21.928 to 21.952
     - 0.111%
   * - Pairs side by side (1a3b8b8)
     - 24.446 to 24.509
     - 0.258%
     - 22.024 to 22.059
     - 0.159%
   * - VPC pin on the pMOS source (bbe5877)
     - 24.542 to 24.603
     - 0.245%
     - 22.082 to 22.149
     - 0.304%

The largest remaining term makes the evaluations through m1 about 0.04 fC heavier than those through m2, because the strip of B stands on m1's side. The moved VPC pin adds a second term. The source li1 under it runs further down beside Y_N's riser than its dummy on the A side runs beside Y's, and the evaluations that raise Y are 0.02 fC heavier at tt and 0.04 fC at ss than those that raise Y_N. In a trial, starting Y_N's crossing 0.125 um further from the VPC column evened this out (0.175% at tt, 0.173% at ss), but its via pad then took 15 of the Y pin's 63 via places, so the crossing stays where it was.

The input pins load their driver as below, at tt from ``tclsh tests/pin_loads_test.tcl`` on the extracted netlist of commit bbe5877 (charge over swing with VPC low, VPC_B high and the other inputs low). Before the VPC pin moved, the same test on commit bacfcc5 gave 0.8091, 0.8134, 2.8633 and 2.7785 fF. A and A_N differ by the raised half of the VPC track. B is 3.0% above B_N. B carries its coupling to VPC_B and its strip's coupling to VPC, and the longer B_N loop makes up most of that.

.. list-table::
   :header-rows: 1

   * - Pin
     - Capacitance (fF)
   * - A
     - 0.8095
   * - A_N
     - 0.8134
   * - B
     - 2.8659
   * - B_N
     - 2.7830

PFAL AND2
~~~~~~~~~

The AND2 is the architecture note's pair tree: the latch, eight tree devices and five reset devices, 17 in all, each 0.42 um wide. Its fifteen nMOS form one strip, an Euler path of the nMOS graph from m1 to m2::

    m1 | A | Y | A_N | VGND | latch | Y | reset | VGND | reset | m1 | B | VPC | B | m3 | B_N | VPC | B_N | m2 | reset | VGND | reset | m3 | A_N | Y_N | reset | VGND | latch | Y_N | A | m2

Each of the seven nMOS nets has three or more terminals, so every diffusion region is contacted. The strip then needs 15 x 0.15 + 16 x 0.17 + 30 x 0.055 + 2 x 0.04 = 6.70 um of diffusion and 0.135 um to each cell edge, 6.97 um in all, which 15 sites (6.90 um) cannot hold. We drew the cell at 16 sites, two over its budget, and the goal stands on the pending list with this arithmetic.

- A gates the two end devices and runs as one poly bar across the top of the cell, on legs at both ends. A_N gates the second and the twelfth device and runs on a li1 bar over A's poly bar, with one li1 riser from each pad.
- B and B_N each gate the two devices beside one VPC contact, joined by a poly bridge below the pads.
- The five reset gates form one poly comb above the pads. The comb is contacted on one leg, where the VPC_B pin sits.
- The two pMOS sit low in the nwell, under the A bar. Each latch gate runs on from the strip through its pMOS.
- Each rail joins its two nMOS contacts on li1 over a ground contact.

All eight signal pins sit in one row at the height of the pads. The router reaches a pin only through an mcon on the pin box and the kit's met1 pad around it, 0.14 um from every other met1 shape of the LEF (tests/pin_access_test.tcl). The cell therefore keeps its own met1 out of that row, except at its two ends, where no pin sits:

- m1, m2 and VPC's two nMOS contacts run on the low met1 track (0.495 um) and m3 on the pair track (0.82 um), below the pin row.
- VPC leaves its nMOS contacts on the pair track, which runs on over m1 to the strip's left end. It rises on a met1 column at x = 1.24 um, between A_N's pin and Y_N's latch via, through the left pMOS source to a track at 2.225 um over the A and A_N bars, and it reaches the right pMOS source on li1.
- The rails run on two tracks above the pin row, at 1.55 and 1.89 um. Y_N leaves its left latch pad by a via beside the VPC column and runs low, and Y leaves its pMOS drain high. Left of the output pins, Y drops from the high track on li1, passes under Y_N's step up to the high track, takes a via to the low track and ends in its pin. Y_N's pin rises on li1 to its high track one site to the right. Each rail thus runs about half its length next to VPC.
- At the right end Y comes down into the pad row to the right latch pad, and Y_N takes the riser over the right reset gate to its pMOS drain.

.. list-table::
   :header-rows: 1

   * - Pin
     - Centre x (um)
     - Centre y (um)
   * - A, A_N
     - 0.42, 0.88
     - 1.24
   * - B, B_N
     - 3.45, 3.91
     - 1.24
   * - VPC
     - 3.025
     - 1.24
   * - VPC_B
     - 2.38
     - 1.24
   * - Y, Y_N
     - 4.37, 4.83
     - 1.24

B and Y sit on the hd li1 tracks. A sits on its own pad, off the track, because the strip leaves no room for a pad at 0.23 or 0.69 um. tests/pin_access_test.tcl passes the AND2 on commit eba9b74. The tightest pins are Y and B. Y's cut must sit 1.16 to 1.18 um high, clear of m3 on the pair track below and of Y's own via on the low track above. B's must sit 1.19 to 1.225 um high, clear of m3's via and of Y_N's low track. These heights are from a one-off run of the test's places procedure on the LEF of that commit.

A cycle draws the charge of the rail it raises and of that rail's coupling to the nodes that stay low. Each input rail that falls before the next cycle adds the charge of its coupling to VPC and to the high rail. We put VPC's track above both rails and twisted the rails once, where the two share the high track about equally, so that each runs beside VPC for about half its length. The places of A_N's risers and the B_N pad's poly are kept from the former drawing, where they were set from the extracted balance and the pin loads.

The spread that is left comes from the input pair. In the extracted netlist of commit eba9b74, A_N couples 0.205 fF to Y_N, 0.159 fF to Y and 0.181 fF to VPC, while A couples 0.042, 0.086 and 0.059 fF. A_N's li1 bar lies under the VPC track, its right riser crosses both rail tracks, and its left pad lies beside Y_N's latch pad and above Y's li1 between its two contacts. A's poly bar runs in the psdm band, where licon.9 allows no poly contact, so A reaches li1 only at the two ends of the strip, away from the rails and the VPC track. The cycles with A_N high therefore draw more, and the cycle with A high and B low, which raises Y_N, draws the least. VPC's pair track runs over m1 and m1's strap is widened towards it, because their coupling is charged in full only in that cycle, when m1 stays low with Y. Both were set from the extracted balance.

.. list-table::
   :header-rows: 1

   * - Vector a b
     - tt charge (fC)
     - ss charge (fC)
   * - 0 0
     - 30.147
     - 26.997
   * - 0 1
     - 29.983
     - 26.840
   * - 1 0
     - 29.667
     - 26.578
   * - 1 1
     - 30.028
     - 26.921

These are the charges per cycle of the bench of tests/extracted_balance.tcl after ``make all`` on commit eba9b74, printed for each vector by a one-off script that runs the test's procedures. The test's own figures are the largest and smallest of them. The spread is 1.602% at tt and 1.561% at ss, against 1.227% and 1.354% for the former drawing, whose rails and VPC crossed the pin row (``make test`` on commit 2e3b65a).

The spread stays above our aim of 0.5%. The mirror-node tree of the tree study (18 devices, 0.08% at tt and 0.12% at ss on the schematic) puts a reset device in series with the A_N device on Y, through a node that needs no contact. That adds a gate and a gap, 0.15 + 0.21 um, to the strip: 7.06 um of diffusion and 7.33 um with the clearance to both edges, against the 7.36 um of 16 sites. The present strip spends 0.32 um beyond its least pitches on the room its pads and risers need, so the mirror-node tree does not fit in 16 sites without a new floor plan.

tests/pin_loads_test.tcl gives the loads below after ``make all`` on commit eba9b74, as charge over the swing of each input rail, with VPC low, VPC_B high and the other inputs low.

.. list-table::
   :header-rows: 1

   * - Pin
     - tt (fF)
     - ss (fF)
   * - A
     - 2.876
     - 2.829
   * - A_N
     - 2.934
     - 2.887
   * - B
     - 1.497
     - 1.450
   * - B_N
     - 1.475
     - 1.429

A and A_N differ by 1.98% at tt and 2.02% at ss, B and B_N by 1.43% and 1.47%, inside the test's 5%.

VPC driver
~~~~~~~~~~

The architecture note plans cross-coupled NOR gates. Our first schematic of that kind, with two 0.84 um pMOS in series in each NOR and an inverter pair after each, gave a lag from VPC falling to VPC_B rising of 219 ps at tt and 330 ps at ss, against the 0 to 200 ps of the specification (one-off ngspice runs of the schematic netlist with 20 fF on VPC and 10 fF on VPC_B). The drawn driver keeps the same order with fewer stages on the VPC_B side.

.. list-table::
   :header-rows: 1

   * - Stage
     - Function
     - nMOS (um)
     - pMOS (um)
   * - Inverter
     - vpc_b_n = !VPC_B
     - 0.42
     - 0.64
   * - NAND
     - x1 = !(A & vpc_b_n)
     - 2 x 0.64 in series
     - 2 x 0.64
   * - Output inverter
     - VPC = !x1
     - 2 x 0.65
     - 2 x 1.0
   * - NOR
     - VPC_B = !(A | VPC)
     - 2 x 0.42
     - 2 in series, each 3 x 1.0

VPC rises only once A is high and VPC_B has fallen, and VPC_B rises only once A is low and VPC has fallen, because each output is fed back into the other path from the output net itself. The output inverter matches the output stage of the kit's buf_2.

The gap and lag rows of the specification apply to one level of the release-1 adder, which is an XOR2 and an AND2 with 2 fF on each rail, the completion OR and the level's routing. The drawn driver fails the lag at ss under that level with its routing, and under any wider level, so a wider level needs a stronger driver.

Balance
-------

Two own tests drive the PFAL gates in the RSPAL order over every ordered pair of input vectors, with ideal non-overlapping VPC and VPC_B and 2 fF on each rail. They count the charge that enters VPC and VPC_B while each rises or is high. tests/schematic_reset.tcl runs the schematic netlists and a copy without the rail reset devices, and tests/extracted_balance.tcl runs the netlists that `signoff extract` writes from the layouts. The figures below are from ``make test`` on commit e9dbedb, whose layouts are those described here.

.. list-table::
   :header-rows: 1

   * - Cell
     - Netlist
     - tt charge (fC)
     - tt spread
     - ss charge (fC)
     - ss spread
   * - minrail_pfal_buf_1
     - schematic
     - 10.278
     - 0.000%
     - 9.068
     - 0.000%
   * - minrail_pfal_buf_1
     - extracted
     - 19.464 to 19.465
     - 0.003%
     - 17.549
     - 0.002%
   * - minrail_pfal_xor2_1
     - schematic
     - 13.777
     - 0.000%
     - 12.136
     - 0.000%
   * - minrail_pfal_xor2_1
     - extracted
     - 24.542 to 24.603
     - 0.245%
     - 22.082 to 22.149
     - 0.304%
   * - minrail_pfal_and2_1
     - schematic
     - 16.617 to 16.673
     - 0.334%
     - 14.579 to 14.648
     - 0.473%
   * - minrail_pfal_and2_1
     - extracted
     - 29.667 to 30.147
     - 1.602%
     - 26.578 to 26.997
     - 1.561%

The schematic netlists carry no junction capacitance, which is why the extracted gates draw more. The AND2's extracted spread stays above our aim of 0.5% for the reason given in its section. The bound of the specification is 2.0%, and the balance bench that signs it off, with VPC and VPC_B from the extracted driver, is not built yet.
