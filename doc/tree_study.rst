AND2 tree study
===============

A PFAL gate is balanced when every codeword charges one rail and the same inner capacitance from VPC. The XOR2 and BUF trees do this by construction. For AND2 the obvious trees do not, so we compared the candidate trees of the architecture note (section Trees) with the tree checker and with the schematic balance test, and chose the tree for minrail_pfal_and2_1.

Tree checker
------------

tools/tree_check.tcl reads a cell's schematic netlist and works at switch level. VPC, VPWR and VPB are high, VPC_B, VGND and VNB are low, and each input pair carries one codeword (never the spacer).

.. code-block:: text

   tclsh tools/tree_check.tcl build/spice/minrail_pfal_and2_1.spice minrail_pfal_and2_1 "a & b"

For every codeword it searches from VPC through the nMOS whose gate is high, through inner nodes and both rails, and stops at every other port. The latch devices (gated by Y or Y_N) take part with the evaluated rail high and the other low: the search is made first without them, the rail it reaches is set high, and the search is repeated with them. A device is on when an nMOS gate is high or a pMOS gate is low, and it touches a node by its drain, source or gate.

The checker fails a tree when any of these differ between codewords.

.. list-table::
   :header-rows: 1

   * - Column
     - Count
   * - inner
     - Charged inner nodes (reached nodes that are not ports)
   * - terminals
     - Drain, source and gate terminals on the charged inner nodes and the evaluated rail
   * - on
     - On devices that touch a charged node
   * - vpc_on
     - Input-gated devices on VPC that are on

It also fails a tree whose two rails of an input pair gate different numbers of devices, a codeword that reaches no rail, both rails, VGND or another port, and a rail that differs from the function given on the command line. A missing netlist or subcircuit, an unreadable line, an unknown model, a device with m or nf other than 1, a gate on an inner node and an unknown name in the function stop it with a non-zero exit. It prints the inner nodes left on the low rail (reached from the low rail through on devices and not charged) and does not judge them, as finding R18 of the design review asks.

tests/tree_check_test.tcl holds its cases. The BUF, XOR2 and AND2 schematics pass, with the AND2 rows compared with counts worked out from its schematic. The rejected trees fail for the reasons given below. One extra terminal at a single codeword fails both when that codeword is first in the checker's order and when it is last.

Candidates
----------

Every candidate has the same latch, reset devices on both rails and on every inner node, and W 0.42 um, L 0.15 um devices. The netlists are tests/cases/and2_tree_*.spice, except the pair tree, which is the cell's schematic.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Devices
     - Tree
   * - XOR-style
     - 14
     - m1 under A, m2 under A_N; m1 to Y through B and to Y_N through B_N; m2 to Y_N through both B and B_N
   * - Five-device
     - 13
     - VPC to m1 through B, m1 to Y through A, VPC to m2 through B_N, m2 to Y_N through A, VPC to Y_N through A_N
   * - Five-device, off dummy on Y
     - 14
     - As five-device, with a device from VPC to Y gated by VGND
   * - Pair tree
     - 17
     - As five-device without the A_N device to VPC; m3 held to VPC by B and B_N in parallel and to Y_N through A_N; Y to VGND through A_N
   * - Pair tree, mirror node
     - 18
     - As pair tree, with the A_N device from Y going to a node md that has its own reset device

Checker results
---------------

Counts per codeword in the order a b = 00, 01, 10, 11.

.. list-table::
   :header-rows: 1

   * - Candidate
     - inner
     - terminals
     - on
     - vpc_on
     - Devices gated (A, A_N, B, B_N)
     - Left on low rail
     - Verdict
   * - XOR-style
     - 2 1 2 1
     - 16 12 16 10
     - 5 4 5 4
     - 1 1 1 1
     - 1 1 2 2
     - 0 1 0 1
     - fail
   * - Five-device
     - 1 1 1 1
     - 10 10 10 9
     - 4 4 4 4
     - 2 2 1 1
     - 2 1 1 1
     - 0 0 1 1
     - fail
   * - Five-device, dummy
     - 1 1 1 1
     - 10 10 10 10
     - 4 4 4 4
     - 2 2 1 1
     - 2 1 1 1
     - 0 0 1 1
     - fail
   * - Pair tree
     - 2 2 2 2
     - 14 14 14 14
     - 5 5 5 5
     - 2 2 2 2
     - 2 2 2 2
     - 0 0 1 1
     - pass
   * - Pair tree, mirror
     - 2 2 2 2
     - 14 14 14 14
     - 5 5 5 5
     - 2 2 2 2
     - 2 2 2 2
     - 1 1 1 1
     - pass

The XOR-style tree charges m1 as well as m2 on the codewords with b = 0, from the rising Y_N through B_N (R1). The five-device tree with its dummy has one input-gated device on VPC for a = 1 against two for a = 0, and A gates two devices against one for A_N (R14).

Measured spread
---------------

tools/tree_study.tcl runs the checker on every candidate and then the machinery of tests/schematic_reset.tcl on each netlist: ideal VPC and VPC_B, every ordered pair of the four vectors (17 evaluations), 2 fF per rail at tt_025C_1v80 and ss_100C_1v60, and 5 fF per rail at tt. The spread is the largest less the smallest charge over the mean. The figures below were made by ``tclsh tools/tree_study.tcl`` at commit ff2c6c8.

We give the spread of the charge into VPC and VPC_B while each rises or is high, which is what our test and the balance bench count, and the spread of the charge into VPC alone, which is what the review reported.

.. list-table::
   :header-rows: 1

   * - Candidate
     - VPC and VPC_B, tt
     - ss
     - tt, 5 fF
     - VPC only, tt
     - ss
     - tt, 5 fF
     - Review (VPC only), tt / ss / tt 5 fF
   * - XOR-style
     - 15.2%
     - 16.0%
     - 11.5%
     - 19.8%
     - 20.7%
     - 13.7%
     - 30% / 30% / 21%
   * - Five-device
     - 3.65%
     - 3.16%
     - 1.74%
     - 4.68%
     - 3.99%
     - 2.05%
     - 7.2% / 5.9% / 3.1%
   * - Five-device, dummy
     - 1.41%
     - 0.71%
     - 0.10%
     - 1.55%
     - 0.62%
     - 0.12%
     - 4.0% / 2.2% / 0.80%
   * - Pair tree
     - 0.33%
     - 0.47%
     - 0.26%
     - 0.37%
     - 0.56%
     - 0.27%
     - 0.13% / 0.32% / 0.19%
   * - Pair tree, mirror
     - 0.08%
     - 0.12%
     - 0.09%
     - 0.05%
     - 0.10%
     - 0.07%
     - 0.09% / 0.11% / 0.08%

Every run passed the rail check (one rail above 90% of VDD, both rails and all inner nodes below 10% after the reset). The pair tree draws 16.6 fC at tt and 14.6 fC at ss, and the mirror tree about 0.9 fC more.

The charge of each codeword was the same to 1 aC over all its evaluations, so no tree depends on the vector before. The charges follow the checker's counts. The five-device tree draws 14.063 fC at 00 and 01, 13.862 fC at 10 and 13.556 fC at 11 (tt), in step with vpc_on and terminals. The pair tree draws 16.673 fC for a = 0 and 16.617 fC for a = 1.

Against the review
------------------

The mirror tree agrees with the review's figures to within 0.04 points. The others do not: our spread of the charge into VPC is lower for the XOR-style and five-device trees, and higher for the pair tree (0.37% against 0.13% at tt, 0.56% against 0.32% at ss). The order of the candidates is the same.

The study also prints the spread of the net charge into VPC over each whole evaluation, including the charge that flows back out as VPC falls, which the bench does not count. It gives 30.3% and 29.6% for the XOR-style tree and 3.9% at tt for the five-device tree with its dummy, close to the review, but 4.1% for the five-device tree against 7.2%, 4.8% at ss for the dummy tree against 2.2%, and 0.22% for the pair tree. We could not reconstruct the review's probes, so we take our figures as the corrected ones.

Choice
------

We keep the pair tree of 17 devices, the tree of the cell's schematic.

- It is the smallest candidate that passes the checker. Every input rail gates two devices, so the driving gate sees the same load on both rails.
- Its spread is 0.33% at tt and 0.47% at ss, inside the 2.0% bound and the 0.5% aim at both corners.
- The five-device tree with its dummy gives 1.4% and 0.71%, also inside the bound, but A gates two devices and A_N one. That imbalance lands on the driving gate, where no single-gate balance run sees it (R14), so the checker rejects the tree.

The margin to the 0.5% aim at ss is small, and the extracted cell will add its own imbalance. The mirror tree costs one more device and cuts the spread to 0.08% and 0.12%. It is the fallback if the extracted AND2 misses the aim.

The only count in which the two pair trees differ is the number of inner nodes left on the low rail: 0 0 1 1 for the pair tree and 1 1 1 1 for the mirror tree. The pair tree's charge splits along the same line (a = 0 against a = 1, 0.056 fC at tt). R18 is right that this count must not fail the pair tree, since the tree is well inside the bound, but the count does account for the pair tree's remaining spread. The checker keeps printing it without judging it.
