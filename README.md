# minrail

minrail is an add-on library of dual-rail PFAL gates for the SkyWater SKY130 process. Each gate draws the same supply charge for every input vector, so a block built from them shows no data in its supply current. The gates are the PFAL evaluation block of the paper "Robust Sub-Powered Asynchronous Logic" (Section III.B), drawn on the sky130_fd_sc_hd row so that they abut, tap and route with the kit's own cells. Each level of gates takes its power-clock VPC and the reset clock VPC_B from a minrail VPC driver, as in the paper's RSPAL pipeline.

## Cells

| Cell | Inputs | Outputs | Function while VPC is high |
| --- | --- | --- | --- |
| minrail_pfal_buf_1 | A, A_N, VPC, VPC_B | Y, Y_N | Y = A |
| minrail_pfal_and2_1 | A, A_N, B, B_N, VPC, VPC_B | Y, Y_N | Y = A & B |
| minrail_pfal_xor2_1 | A, A_N, B, B_N, VPC, VPC_B | Y, Y_N | Y = A ^ B |
| minrail_vpcdrv_2 | A | VPC, VPC_B | VPC follows A, VPC_B is its non-overlapping complement |

Both rails of a PFAL gate are 0 while VPC_B is high. The two pins of each rail pair sit side by side, the complement one li1 track to the right, and a PFAL cell may be flipped about the x axis only. Every cell also has VPWR, VGND, VPB and VNB as in the kit. The list of what is not built or not met yet is signoff/pending.

## Commands

| Command | What it does |
| --- | --- |
| `make` | Builds every view of every cell: schematic netlists in build/spice, layouts, GDS and LEF in build/, extracted netlists in build/extracted |
| `make test` | Builds, runs `signoff run signoff/minrail.toml` and the library's own tests, and prints signoff/pending |

`make lef` copies the LEF views just built into lef/, which is committed.

## Tools

The library needs these tools on the path, with the SKY130A kit in `$PDK_ROOT`.

| Tool | Use |
| --- | --- |
| `signoff` | The sign-off tool. Only its last line SIGNOFF PASS signs the library off. |
| xschem 3.4 | Schematics and their netlists, run with the kit's xschemrc |
| Magic 8.3 | Layout generators, GDS and LEF, run with the kit's magicrc |
| ngspice 45 | Benches and tests |
| Icarus Verilog, Yosys | Tests of the Verilog models |
| Python 3 with the klayout module (`$PYTHON_EXE`) | tools/poly_contacts.py, our check of licon.9, which the sign-off decks do not check |
| tclsh 8.6, GNU make, patch | Scripts and tests |

.ci/run installs the Debian packages, checks that every tool is on the path and runs `make test` with an empty HOME.

## Folders

| Folder | Holds |
| --- | --- |
| cells/CELL/ | Schematic, symbol, Magic layout generator and Verilog model of one cell |
| tech/ | Row template and painters, netlist and layout scripts |
| tools/ | Own layout checks, the tree checker and the AND2 tree study |
| benches/ | Bench pieces in Tcl |
| tests/ | Own tests, with tests/cases for inputs we wrote and tests/faults for deliberate test bugs |
| lef/ | Committed LEF views |
| signoff/ | Sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | Design notes |
