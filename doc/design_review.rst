Design review
=============

This note lists the findings R1 to R14 of the design review of the architecture and, for each one, the test or run that covers it. The review had three readings of the plan and a follow-up reading of the VPC_B change (the design review of the architecture, section "Follow-up review of the VPC_B change"). We restate each failing case in our own words. The severity is the review's.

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
     - Not built yet. Pending rows ``project:and2``, ``project:tree_checker`` and ``project:balance_bench`` (the AND2 row at tt and ss).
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
     - tests/schematic_reset.tcl shows the purpose of the reset devices at schematic level for BUF and XOR2 at tt and ss. Every rail and inner node must be below 10% of VDD after VPC_B rises and before the next codeword, and the copy with a reset device removed must fail. The fault entries are not built yet (pending rows ``project:fault:removed_reset_balance`` and ``project:fault:removed_reset_logic``).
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
     - tests/verilog_models.tcl checks that the Verilog models of BUF and XOR2 give X for a spacer at the rise of VPC. The constraint test is not built yet (pending row ``project:constraint_test``).
   * - R8
     - With all nMOS in one row below the nwell edge, the first XOR2 needed about 14 sites (2.0 times xor2_1), BUF 9 and the first AND2 17.
     - medium
     - Removing the local reset inverter (R9) saves a column in each gate. Budgets of 9, 13 and 14 sites for BUF, XOR2 and AND2 are locked as goals.
     - The ``signoff`` goals check on area. BUF and XOR2 meet their 9 and 13 sites. The AND2 goal waits for the cell (pending row ``project:and2``).
   * - R9
     - Reset devices driven by an inverter inside the gate stayed on for the inverter's delay after VPC began to rise and fought both rails. The schematic XOR2 drew 20.1 fC per evaluation against 6.1 fC with a non-overlapping VPC_B, and in AND2 the fight depended on the data (21.7% spread).
     - high
     - The VPC driver makes VPC_B, which falls before VPC rises and rises after VPC falls. It reaches each gate on a second pin, and the local inverter is gone.
     - tests/schematic_reset.tcl drives VPC_B from a non-overlapping source into gates with no local inverter and holds the charge spread within 2% over every ordered pair of vectors, at schematic level only. The driver's gap and lag rows are not built yet (pending row ``project:driver_bench``).
   * - R10
     - VPC rises with A at the spacer and the latch resolves on the lighter rail. A then moves to a codeword that disagrees, and VPC falls. The old table gave both rails 0, but the rail that no tree drives stays near 0.79 V, so the ``signoff`` logic check would fail a good cell.
     - high
     - The statetable and the Verilog model state a rail only from a clean start. The rise gives the function only from both rails at 0, the fall gives 0 only with the codeword that was evaluated, and every other case is X until VPC_B clears the rails.
     - tests/verilog_models.tcl checks the Verilog models of BUF and XOR2 against this table row by row, X cases included. tests/schematic_reset.tcl covers the finding only as far as a schematic can. It shows that VPC_B clears every rail and inner node after a fall with the spacer applied, but it does not test the model. The statetable and the ``signoff`` logic check at tt and ss wait for the Liberty files (pending row ``project:characteriser``).
   * - R11
     - The sign-off manual says that inputs stay monotonic while ``precharge`` is false. The ``signoff`` logic check might then never move a pair to the spacer during evaluation, and the second removed-reset entry would be caught only by chance.
     - medium
     - The report.json of the first characterised cell shows whether the tour takes that move. If it does not, ``precharge`` is dropped and the tour checked again. If the order is still not walked, the ``logic`` fault entry becomes a listed miss.
     - Not built yet. Pending rows ``project:characteriser`` and ``project:fault:removed_reset_logic``.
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
     - tests/pin_loads_test.tcl measures each input rail's pin capacitance on the extracted netlist at tt and ss, as charge over swing, until the Liberty files exist. It fails the committed XOR2 (pending row ``project:pin_capacitance_test``). The tree checker and the AND2 are not built yet (pending rows ``project:tree_checker`` and ``project:and2``).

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
