Design review
=============

This note lists the findings R1 to R22 of the design review of the architecture and, for each one, the test or run that covers it. The review had three readings of the plan, a follow-up reading of the VPC_B change, a reading of the AND2 tree and the rail pairs, and a probe of the drawn VPC driver (the design review of the architecture, sections "Follow-up review of the VPC_B change", "Review of the AND2 tree and the rail pairs" and "Probe of the drawn VPC driver"). We restate each failing case in our own words. The severity is the review's.

A finding is covered by one of our own tests, named by its path, or by a check of ``signoff``, named as a ``signoff`` check. Where the test or run is not built yet, the row gives the key of the row in signoff/pending that holds it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - The first AND2 tree (XOR-style, both m2 branches on Y_N) also charges the other inner node through B_N whenever B is 0. The charge then depends on the data, with a schematic spread of 28% against the 2.0% bound.
     - high
     - No balanced AND2 tree is known yet. The five-device tree charges one inner node on every codeword and gave 7.2%, or 4.0% with a dummy on Y. The tree study is part of the AND2 work, and a tree checker compares the charged nodes and the on and off devices touching them for every codeword. The 2.0% bound stands.
     - tools/tree_check.tcl fails the XOR-style tree for its second charged inner node, and tests/tree_check_test.tcl holds it to that. The tree study (doc/tree_study.rst) measured 15.2% at tt and 16.0% at ss for it on schematic, and chose the pair tree. tests/schematic_reset.tcl and tests/extracted_balance.tcl hold the AND2 within the 2.0% bound at tt and ss with ideal VPC and VPC_B. The balance row with the extracted driver waits for the balance bench (pending row ``project:balance_bench``).
   * - R2
     - The first characterisation plan (7 x 7 delay grids, 3 x 3 constraint grids, 12 bisection steps, one transient a point) needed about 6,500 transients for release 1, or 38 to 160 minutes on two cores against the 15 planned.
     - high
     - Grids of 5 x 5 for delays and 2 x 2 for constraints, 8 bisection steps bracketed from the delay, many evaluations in one transient with ``alter``, and one model load per process. The CI time table is rebuilt from the rate measured on the extracted XOR2 at ss.
     - Not built yet. Pending row ``project:characteriser``, which measures the rate. The wall time and core count that the CI run prints on two cores then check the budget.
   * - R3
     - The adder as first planned used only XOR2 and AND2, and the first routed block had no BUF. The ``signoff`` routed check needs every row cell in the block, so it would fail.
     - high
     - Each bit's sum passes through a BUF on the last level beside the carry. The first routed block includes BUF.
     - Not built yet. Pending rows ``project:block_flow`` (the first routed block) and ``project:rca4``.
   * - R4
     - While ``legal`` excluded the spacer, the ``signoff`` logic check always lowered VPC with a codeword applied. The high rail then follows VPC down through its tree, so a gate without reset devices shows no residue and the removed-reset fault could not fail.
     - high
     - ``legal`` admits the spacer on each pair, so the check can walk codeword, VPC up, spacer, VPC down. The removed-reset fault has one entry on the rail row of the balance bench and a second on ``logic``.
     - tests/schematic_reset.tcl shows the purpose of the reset devices at schematic level for BUF, XOR2 and AND2 at tt and ss. Every rail and inner node must be below 10% of VDD after VPC_B rises and before the next codeword, and the copy with the rail reset devices removed must fail. The ``signoff`` fault entry ``remove_xor2_y_reset`` removes the XOR2's Y reset device from schematic and layout and is caught by the logic check (see R11). The entry on the balance bench's rail row waits for that bench (pending row ``project:fault:removed_reset_balance``).
   * - R5
     - A 5 um met1 stub on the Y rail of the XOR2 adds about 0.43 fF, only a few percent of the charge. A clean layout whose Y is already lighter by an amount within the bound could hide it.
     - medium
     - The stub length is set from the drawn charge of the extracted XOR2, so that the stub alone moves the spread by at least four times the bound at both corners (about 10 um, folded). The XOR2 rails are drawn mirror-symmetric, and our own test checks the margin on the stubbed copy at both corners.
     - Not built yet. Pending rows ``project:fault:rail_stub`` and ``project:balance_bench``.
   * - R6
     - With an ideal VPC source, the charge of the VPC net and part of the high rail's flows back into the source when VPC falls. The bench would report about half the charge drawn and favour minrail over the kit's xor2_1.
     - medium
     - VPC and VPC_B come from an extracted minrail_vpcdrv_2. The bench counts the charge that enters the gate's VPC and VPC_B pins while they rise or stay high, plus the gate's VPWR current, as it does for the kit reference.
     - Not built yet. Pending rows ``project:balance_bench`` (with a hand calculation of the integral on a known capacitor) and ``project:balance_reference``.
   * - R7
     - While only codewords were legal, every setup or hold race that ``signoff`` arcs simulates flipped a pair to its opposite value. The pipeline never does that, and a flip is harsher than the spacer arrival we characterise.
     - medium
     - With the spacer legal the races are spacer arrivals, which the model gives as X at the rise of VPC, so ``arcs`` reports them as not simulated. Our own test re-simulates one point of every constraint table.
     - tests/verilog_models.tcl checks that the Verilog models of BUF, XOR2 and AND2 give X for a spacer at the rise of VPC. The constraint test is not built yet (pending row ``project:constraint_test``).
   * - R8
     - With all nMOS in one row below the nwell edge, the first XOR2 needed about 14 sites (2.0 times xor2_1), BUF 9 and the first AND2 17.
     - medium
     - Removing the local reset inverter (R9) saves a column in each gate. Budgets of 9, 13 and 14 sites for BUF, XOR2 and AND2 are locked as goals.
     - The ``signoff`` goals check on area. BUF and XOR2 meet their 9 and 13 sites. The AND2 takes 16 sites and misses its goal for the reason of R20 (pending row ``minrail:goals:minrail_pfal_and2_1.area_um2``).
   * - R9
     - Reset devices driven by an inverter inside the gate stayed on for the inverter's delay after VPC began to rise and fought both rails. The schematic XOR2 drew 20.1 fC per evaluation against 6.1 fC with a non-overlapping VPC_B, and in AND2 the fight depended on the data (21.7% spread).
     - high
     - The VPC driver makes VPC_B, which falls before VPC rises and rises after VPC falls. It reaches each gate on a second pin, and the local inverter is gone.
     - tests/schematic_reset.tcl drives VPC_B from a non-overlapping source into gates with no local inverter and holds the charge spread within 2% over every ordered pair of vectors, at schematic level only. The driver's gap and lag rows are not built yet (pending row ``project:driver_bench``).
   * - R10
     - VPC rises with A at the spacer and the latch resolves on the lighter rail. A then moves to a codeword that disagrees, and VPC falls. The old table gave both rails 0, but the rail that no tree drives stays near 0.79 V, so the ``signoff`` logic check would fail a good cell.
     - high
     - The statetable and the Verilog model state a rail only after a clean evaluation. The rise gives the function only from both rails at 0 with no residue left. The fall gives both rails 0 when each input pair holds the evaluated codeword or has returned to the spacer, which is the RSPAL order, and X after an opposite codeword or an X. A fall with a pair at the spacer leaves a residue in the transistors, which keep part of the high rail until VPC_B rises. The model gives 0 from the fall all the same, so that the next level sees the spacer during the driver's lag, and it gives X at the next rise unless VPC_B has risen in between.
     - tests/verilog_models.tcl checks the Verilog models of BUF, XOR2 and AND2 against this table row by row, X cases included. It also runs a three-level RSPAL pipeline of the models (two BUF, then XOR2 and AND2, then two BUF), each level on its own driver model whose VPC_B rises 1, 70 or 200 ps after VPC falls. Both rails of every level must be 0 halfway through that lag, and all 17 tokens must leave the last level right. The ``signoff`` logic check compares the models with the extracted transistors at tt and ss on our own RSPAL sequence in signoff/minrail.toml and passes for all three gates. The step at which VPC falls with a pair at the spacer is not compared, because there the model gives 0 while the transistors hold the residue. The VPC_B step after it is compared. tests/schematic_reset.tcl shows that VPC_B clears every rail and inner node after a fall with the spacer applied. The statetable waits for the Liberty files (pending row ``project:characteriser``).
   * - R11
     - The sign-off manual says that inputs stay monotonic while ``precharge`` is false. The ``signoff`` logic check might then never move a pair to the spacer during evaluation, and the second removed-reset entry would be caught only by chance.
     - medium
     - The report.json of the first characterised cell shows whether the tour takes that move. If it does not, ``precharge`` is dropped and the tour checked again. If the order is still not walked, the ``logic`` fault entry becomes a listed miss.
     - Settled from the ``signoff`` logic check before characterisation, since that check runs from the Verilog models. With ``precharge = "!VPC"`` the check's own tour never changed an input while VPC was high, so we dropped ``precharge`` from every PFAL cell. The check now runs the PFAL cells on our own RSPAL sequence (see R10), which moves every pair to the spacer while VPC is high in each token. The fault entry ``remove_xor2_y_reset`` (the XOR2's Y reset device removed from schematic and layout) is caught by logic at tt and ss, with 11 of 128 steps differing at each. report.json names the first, at which VPC_B first rises and Y stays at 0.414 V at tt. The others follow a fall with the spacer, where Y stays near 0.84 V at tt after VPC_B rose, as we read from the check's waveform file in the fault's run folder. It is not a listed miss.
   * - R12
     - Moving a VPC_B edge closer to VPC's changes no rail, so a setup or hold on VPC_B could never be disturbed 30% short of its value in ``signoff`` arcs. OpenSTA would check it only against a clock, and the block has none.
     - medium
     - VPC_B has a pin capacitance and no timing group. The driver's bench holds the order of VPC and VPC_B.
     - Not built yet. Pending rows ``project:driver_bench`` (gap and lag rows) and ``project:characteriser`` (the Liberty files that ``arcs`` reads).
   * - R13
     - The stub margin was reckoned against the net charge. The charge drawn is about 16 fC (about 11 fC into VPC and 5 fC into the reset gates on VPC_B), so a 5 um stub moves the spread by about 4.8%, and by only 2.8% against a clean Y that is lighter by the bound.
     - medium
     - As in R5, the stub is sized from the measured drawn charge to at least four times the bound (about 10 um, folded).
     - Not built yet. Pending row ``project:fault:rail_stub``, with its margin test.
   * - R14
     - In the five-device AND2, A gates two devices and A_N one. One rail of the driving gate then carries about 0.65 fF more, about 7% of its evaluation charge, which no single-gate balance row sees.
     - medium
     - The tree checker counts the devices each rail of a pair gates, and A_N gets a matched dummy gate. Our own test holds the Liberty pin capacitances of the two rails of each pair within 5% of each other.
     - tools/tree_check.tcl fails a tree whose two rails of a pair gate different numbers of devices, and tests/tree_check_test.tcl fails the five-device AND2 for A gating two devices against one for A_N. tests/pin_loads_test.tcl holds the pin capacitances of the two rails of every input pair of every PFAL cell within 5% of each other, as charge over swing on the extracted netlist at tt and ss, until the Liberty files exist.
   * - R15
     - Pins mirrored about the centre line sit at a different offset for each pair, so a plain route from an outer pair to an inner pair differs in length by about 2.3 um (0.21 fF), and a left-right flip by the placer crosses the pair.
     - high
     - The two pins of every pair sit side by side on li1 at one height, the complement one track (0.46 um) to the right of the true rail, in every PFAL cell. Their LEF allows flips about the x axis only.
     - BUF and XOR2 are redrawn and AND2 is drawn to the rule with ``minrail::pair_pins`` (tech/template.tcl), and their LEF pins are the labelled boxes alone. tests/pair_pins_test.tcl reads every PFAL LEF and fails a pair that differs in height, size, offset or order, and a cell whose symmetry is not X. tests/pin_access_test.tcl fails a signal pin on which no mcon with the kit's met1 pad keeps 0.14 um from the cell's other met1, and a pair whose two pins cannot take their vias at the same place. The rail-pair report of the routed block is not built yet (pending row ``project:block_flow``).
   * - R16
     - A report of total capacitance per rail gets coupling wrong. Coupling from Y to its own level's VPC is charged when Y_N evaluates, and two nested pairs of one level draw charge that depends on both gates' data.
     - high
     - The report sorts coupling by what the neighbour does during the evaluation, keeps pairs of one level apart, and is checked once against the block's transistor-level charge.
     - Not built yet. Pending rows ``project:block_flow`` (the rail-pair report) and ``project:block_balance``.
   * - R17
     - In the kit's or2_1 a rise on A discharges the node between the series pMOS and a rise on B does not, so a completion OR draws 12.79 or 12.10 fC (tt) depending on which rail evaluated.
     - medium
     - The block bench measures the VPC drivers' supply apart from the kit cells' VPWR and states the OR term on its own line. The ORs are dont_touch.
     - Not built yet. Pending row ``project:block_balance``.
   * - R18
     - The count of inner nodes left on the low rail is 1, 1, 0, 0 over the pair tree's codewords and the same for the five-device tree, so a checker that compared it would fail the balanced pair tree.
     - medium
     - The checker compares only the counts that set the VPC charge (charged inner nodes, terminals on charged nodes, on devices, input-gated devices on VPC, devices gated by each input rail) and prints the rest.
     - tools/tree_check.tcl prints the inner nodes left on the low rail without judging them. tests/tree_check_test.tcl passes the BUF, XOR2 and pair-tree AND2 schematics and fails the five-device and XOR-style AND2 trees. The tree study (doc/tree_study.rst) found that this count is the one in which the pair tree differs from the mirror-node tree, and that the pair tree's remaining spread follows it.
   * - R19
     - ``signoff`` routed needs every row cell in the block, so a row cell added before the adder exists fails sign-off on every landing.
     - medium
     - Every new row cell joins the routed block in the same change.
     - Not built yet. Pending rows ``project:block_flow`` and ``minrail:routed``.
   * - R20
     - The pair tree has 15 nMOS on seven nets of three or more terminals each, so every diffusion region is contacted and the strip needs at least 6.62 um before its ends, against 6.44 um for 14 sites.
     - low
     - The locked 14-site goal stays, the AND2 is drawn at its least width, and the goal stays on the pending list with this arithmetic.
     - The AND2 is drawn at 16 sites (20.019 um2), and 15 sites cannot hold it: its strip needs 6.70 um of diffusion with the contact enclosure at both ends, and 6.97 um with the spacing to each cell edge, against 6.90 um. The ``signoff`` goals check fails it against the 14-site goal, and the row ``minrail:goals:minrail_pfal_and2_1.area_um2`` of signoff/pending keeps it open with this arithmetic.
   * - R21
     - The allowance of 0.25 fF belongs to one gate and is not split. 2.0% of the BUF's 18.5 fC is 0.19 fF, two load pins at the 5% pin test can add about 0.07 fF each, and a 10 um stub gives only 6.9% against the measured charge.
     - low
     - The allowance is stated per gate as 0.02 times its charge over VDD and split between the cell's spread, the load pins and the routing. The stub is sized from the measured charge (about 12 um).
     - Not built yet. Pending rows ``project:block_flow`` (the rail-pair report, with each gate's allowance) and ``project:fault:rail_stub`` (the stub's margin test).
   * - R22
     - At ss the extracted driver's lag grows with its level. It was 155 ps for two XOR2 and a BUF, 192 ps with 4 fF of routing and 232 ps for four XOR2 with 4 fF, against the 200 ps bound, because VPC_B rises slowly.
     - high
     - The driver bench loads the driver with the largest level that one driver serves plus its routing, at both corners, and the VPC_B stage is strengthened until the lag holds with margin.
     - Not built yet. Pending rows ``project:driver_bench``, ``minrail:spec:vpcdrv2_gap`` and ``minrail:spec:vpcdrv2_lag``.

Cases of the second review
--------------------------

A later review raised two more cases, both found by reading the plan. We simulated case 2 at schematic level. Case 1 needs a routed block, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Case
     - Failing case
     - State
   * - 1
     - Routed rail pairs are not matched, and no row measures the balance of a block. An XOR2 in the routed adder whose Y route is 10 um longer than its Y_N route gains about 0.87 fF on one rail, which moves its charge by about 9% against the 2% bound. The router sees two unrelated nets and may even buffer one rail alone, because only the VPC and VPC_B nets are protected. The balance bench loads each rail with an ideal 2 fF and the block's transistor-level run has no routing parasitics, so neither would see it.
     - Not built yet, pending row ``project:block_balance``.
   * - 2
     - With the reset device on Y of the XOR2 removed, Y evaluates high, the inputs return to the spacer and VPC falls, leaving Y near 0.79 V. VPC_B then clears m1 and m2 but not Y. If the bench applies the next codeword while VPC_B is still high, B or B_N joins Y to a cleared inner node and Y discharges, so a check for "below 10% before the next rise" passes the broken cell.
     - Holds. We simulated the XOR2 copy without its rail reset devices (the copy that tests/schematic_reset.tcl makes) at tt and ss. Its rail read 0.000 V just before the next rise of VPC, but about 1.01 V in the window after VPC_B rises and before the next codeword. Its charge spread stays under 0.15%, so only the rail check sees the fault. The test samples that window, and the balance bench, not built yet, carries the same rule (pending row ``project:balance_bench``).
