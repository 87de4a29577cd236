# hapra

hapra is an open library of exact and approximate mirror full-adder cells for IHP SG13G2. It is meant for DSP and machine-learning datapaths that can accept errors in low-order bits in exchange for area and energy. Every cell is drawn from hand-placed transistor stacks in Magic, abuts the kit's sg13g2_stdcell cells in any order and flip, and is signed off with the kit's DRC and LVS.

| cell | function | sites | transistors |
|---|---|---|---|
| hapra_mafa_1 | exact mirror full adder with output inverters (CO, S from A, B, CI) | 17 | 28 |
| hapra_maji_1 | inverting majority, Y = !maj(A, B, C) | 7 | 10 |

The approximate cells (approximations 1 to 4 of the mirror adder), the drive-2 cells and the half adder are not built yet. signoff/pending lists every cell, view, block and study figure that is still open. The cell report is doc/cells.rst and the project's design review is doc/design_review.rst.

## Baseline

The installed kit (ihp-sg13g2 0.3.0, sg13g2_stdcell 0.1.4) has no sg13g2_fa_1. The baseline full adder is therefore the nearest that the kit serves, a full adder of kit gates: two sg13g2_xor2_1 for S, and sg13g2_and2_1 with sg13g2_a21o_1 for CO, 28 sites in all.

## Use

    make         # layouts, LEF, CDL and Verilog of every built cell under build/
    make test    # unit tests, make, the pin-access run, then signoff run signoff/hapra.toml

`make views` copies the small views (CDL, LEF, Verilog) from build/ into views/ for commit, and CI compares the committed copies with the ones it has just built. `make leaves` repaints cells/leaf/*.mag from cells/leaf/stacks.tcl after a leaf is changed.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off (DRC, abutment, LVS, extraction, LEF, logic, rebuilt views, faults); only a last line SIGNOFF PASS is signed off |
| Magic 8.3 with the kit's tech file | layout, GDS and LEF |
| KLayout and the kit's DRC deck | run by signoff |
| OpenROAD with OpenROAD-flow-scripts' ihp-sg13g2 platform | pin access of every built cell (check/access.tcl, in `make test`) |
| ngspice 45 | run by signoff, and later by the characteriser |
| Icarus Verilog | compile check of the Verilog models in `make test` |
| tclsh 8.6 with tcltest | generators, project checks and their tests |

The kit is read from $PDK_ROOT/ihp-sg13g2. The Makefile and .ci/run export PDK=ihp-sg13g2, because the machine's default PDK is another kit. .ci/run installs make, patch (which signoff needs to plant faults) and tcl8.6 from Debian where they are missing. signoff, Magic 8.3, KLayout, ngspice 45, Icarus Verilog 13 and OpenROAD with the platform under $FLOW_HOME are taken from the machine, and .ci/run fails when one is missing. Debian serves no signoff, no Magic and no OpenROAD, and its ngspice (44) and Icarus (12) are older than the versions the project was run with.

## Layout of the repository

| path | contents |
|---|---|
| cells/topology.tcl | transistor table of every cell (name, type, drain, gate, source, bulk, W, L) |
| cells/functions.tcl | Boolean function of every output |
| cells/template.tcl | row template and the design rules the generator relies on |
| cells/leaf/stacks.tcl, cells/leaf/*.mag | hand-placed leaf stacks and the Magic layouts painted from them |
| cells/floorplan.tcl | recipe of each variant and drive: leaves, flips and wiring |
| gen/ | writers of the layout (cell.tcl, leaf.tcl, paint.tcl, magic.tcl), LEF, CDL and Verilog |
| check/ | switch-level check of the topology table, pin-access run of the LEF in OpenROAD |
| views/ | committed CDL, LEF and Verilog |
| signoff/ | signoff configuration, locked limits and the pending list |
| tests/ | unit tests (tests/run.tcl), their inputs in tests/cases and planted faults in tests/faults |
