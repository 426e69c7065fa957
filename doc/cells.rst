Cells of release 1
==================

This note describes the circuits and layouts of the four cells drawn so far. The architecture note sets the design; here we record how each cell was drawn and where it departs from the plan.

Row and template
----------------

Every cell is a Magic Tcl generator in cells/CELL/CELL.tcl, painted on tech/template.tcl. The template holds the numbers of the sky130_fd_sc_hd row, read from the kit's cells: the 0.46 x 2.72 um site, met1 rails 0.48 um wide with li1 under them, nwell from 1.305 um, and nsdm, psdm, hvtp and npc bands at the kit's heights. The implant and npc bands run the full width of the cell as mask hints, so that any abutment meets the same edges as an hd cell. No cell has a well tap; the kit's tapvpwrvgnd_1 taps the rows.

Two process rules shape every layout.

- A poly contact must stay 0.11 um outside psdm (licon.9). The psdm band starts at 1.355 um, so every poly contact sits in the npc band or below it. Neither DRC deck checks this rule, so each generator keeps it by construction.
- Two gates at the 0.46 um pitch cannot both have a poly pad at the same height, and a pad blocks li1 on both neighbouring contact columns. The generators therefore either widen a gate-to-contact pitch where a contact column carries a full li1 strap, or lead the strap off its contact column on li1 before it rises.

Ports are labelled in the schematic's port order, on li1. Where a net crosses the cell on met1 (the rail straps, VPC in the XOR2, VPC_B in the driver), that met1 belongs to the pin, as the kit does for the RESET_B strap of its flip-flops.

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

The six nMOS form one strip, Y | reset | VGND | latch | Y | A | VPC | A_N | Y_N | latch | VGND | reset | Y_N, which is mirror-symmetric about the VPC contact. Each latch gate runs on through its pMOS, so one pad in the npc band serves both devices. The two reset gates are joined by a li1 ring over the pMOS. We chose li1 over a met1 strap because a met1 strap would run beside one rail's strap only, and a rail's coupling to VPC_B costs charge when VPC_B clears the residue.

The cross-couple straps are met1, Y above the npc band and Y_N below it. The two straps cannot be mirror images, because each rail crosses the centre line on the same layer. Y's strap height is therefore set so that both rails draw the same charge in the extracted netlist.

PFAL XOR2
~~~~~~~~~

The twelve nMOS form one strip, mirror-symmetric about the VPC contact. From the centre outward on the A side it reads VPC | A | m1 | B | Y_N | reset | VGND | reset | m1 | B_N | Y | latch | VGND, and the A_N side is its mirror with m2 for m1 and Y and Y_N exchanged. This order keeps m1 on one side and m2 on the other, so only the rails, B, B_N and VPC_B cross the centre line.

- The four reset gates form one poly comb. B's poly loop lies inside the comb and B_N's outside it, so that B and B_N see the same neighbours. Each reset pair is joined below the npc band, which leaves room for the B_N pad beside it.
- Each rail leaves its contact on li1, a little off the contact column, so that the pad of the next gate fits beside it. VPC rises on met1 over that riser and runs to the pMOS sources at the top.
- The rail tracks are twisted: each rail runs on the low track on one side and on the high track on the other, and the two cross once on the centre line, Y_N on met1 over Y on li1. Y_N's met1 couples more to VPC than Y's li1 does, so Y_N carries a dead-end li1 hop as load to even it out.
- The comb's height and the hop's length were set from the extracted balance. The generator says so where they are set, because 0.01 um of comb height moves the spread by about 0.1%.

PFAL AND2
~~~~~~~~~

The AND2 is the architecture note's pair tree: the latch, eight tree devices and five reset devices, 17 in all, each 0.42 um wide. Its fifteen nMOS form one strip, an Euler path of the nMOS graph from m1 to m2::

    m1 | A | Y | A_N | VGND | latch | Y | reset | VGND | reset | m1 | B | VPC | B | m3 | B_N | VPC | B_N | m2 | reset | VGND | reset | m3 | A_N | Y_N | reset | VGND | latch | Y_N | A | m2

Each of the seven nMOS nets has three or more terminals, so every diffusion region is contacted. The strip then needs 15 x 0.15 + 16 x 0.17 + 30 x 0.055 + 2 x 0.04 = 6.70 um of diffusion and 0.135 um to each cell edge, 6.97 um in all, which 15 sites (6.90 um) cannot hold. We drew the cell at 16 sites, two over its budget, and the goal stands on the pending list with this arithmetic.

- A gates the two end devices and runs as one poly bar across the top of the cell, on legs at both ends. A_N gates the second and the twelfth device and runs on a li1 bar over A's poly bar, with one li1 riser from each pad. A VPWR met1 shield covers the two bars.
- B and B_N each gate the two devices beside one VPC contact, joined by a poly bridge below the pads.
- The five reset gates form one poly comb above the pads. The comb is contacted on one leg, where the VPC_B pin sits.
- The two pMOS sit low in the nwell, under the A bar. Each latch gate runs on from the strip through its pMOS.
- Each rail joins its two nMOS contacts on li1 over a ground contact. The rails are twisted once on met1: Y runs on the high track on the left and on the low track on the right, and Y_N the other way. Y crosses under Y_N on li1 in the middle, where the Y pin pair sits.
- m3 runs on met1 over m1 to the left end of the strip, which screens m1 from Y_N.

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
     - 1.61

B and Y sit on the hd li1 tracks. A sits on its own pad, off the track, because the strip leaves no room for a pad at 0.23 or 0.69 um.

A cycle draws the charge of the rail it raises and of that rail's coupling to the nodes that stay low. Each input rail that falls before the next cycle adds the charge of its coupling to VPC and to the high rail. We therefore matched the two rails' loads (2.18 and 2.17 fF of parasitic capacitance in the extracted netlist) and kept A_N off VPC and Y_N as far as the strip allows. The reach of m3, the places of A_N's risers, the B_N pad's poly and the shield were set from the extracted balance and the pin capacitances, and the generator says so where they are set. The spread that is left comes from A_N, which passes Y_N's latch pad on the left and Y_N's riser on the right and couples to Y_N by 0.18 fF, while A comes near Y_N only at its last gate (0.04 fF). So the cycle with A high and B low, which raises Y_N while A falls, draws the least. One-off ngspice runs of the extracted netlist at tt, with the other inputs low, give pin capacitances (charge over the 1.8 V swing) of 2.86 fF on A and 2.91 fF on A_N, 1.50 fF on B and 1.48 fF on B_N.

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

Balance
-------

Two own tests drive the PFAL gates in the RSPAL order over every ordered pair of input vectors, with ideal non-overlapping VPC and VPC_B and 2 fF on each rail. They count the charge that enters VPC and VPC_B while each rises or is high. tests/schematic_reset.tcl runs the schematic netlists and a copy without the rail reset devices, and tests/extracted_balance.tcl runs the netlists that `signoff extract` writes from the layouts. The BUF and XOR2 figures below are from `make test` on commit 29f3237 and the AND2's from `make test` on commit 2e3b65a, whose layouts are those described here.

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
     - 18.457
     - 0.001%
     - 16.780 to 16.784
     - 0.024%
   * - minrail_pfal_xor2_1
     - schematic
     - 13.777
     - 0.000%
     - 12.136
     - 0.000%
   * - minrail_pfal_xor2_1
     - extracted
     - 24.360 to 24.383
     - 0.096%
     - 21.928 to 21.952
     - 0.111%
   * - minrail_pfal_and2_1
     - schematic
     - 16.617 to 16.673
     - 0.334%
     - 14.579 to 14.648
     - 0.473%
   * - minrail_pfal_and2_1
     - extracted
     - 29.064 to 29.424
     - 1.227%
     - 26.007 to 26.363
     - 1.354%

The schematic netlists carry no junction capacitance, which is why the extracted gates draw more. The AND2's extracted spread stays above our aim of 0.5% for the reason given in its section. The bound of the specification is 2.0%, and the balance bench that signs it off, with VPC and VPC_B from the extracted driver, is not built yet.
