# hapra

hapra is an open library of exact and approximate mirror full-adder cells for IHP SG13G2. It is meant for DSP and machine-learning datapaths that can accept errors in low-order bits in exchange for area and energy. Every cell is drawn from hand-placed transistor stacks in Magic, abuts the kit's sg13g2_stdcell cells in any order and flip, and is signed off with the kit's DRC and LVS.

| cell | function | sites | transistors |
|---|---|---|---|
| hapra_mafa_1 | exact mirror full adder with output inverters (CO, S from A, B, CI) | 17 | 28 |
| hapra_maji_1 | inverting majority, Y = !maj(A, B, C) | 7 | 10 |
| hapra_ama2_1 | approximation 2 of the mirror adder: exact CO, S = !CO (wrong in rows 000 and 111) | 11 | 16 |
| hapra_ama4_1 | approximation 4 of the mirror adder: CO = A, S = CI & (!A \| B) (three S and two CO rows wrong) | 11 | 15 |
| hapra_ama1_1 | approximation 1 of the mirror adder: CO = B \| A & CI, S = CI & !(A ^ B) (S wrong in rows 010 and 100, CO in 010) | 13 | 20 |
| hapra_ama3_1 | approximation 3 of the mirror adder: CO of approximation 1, S = !CO (S wrong in rows 000, 010 and 111, CO in 010) | 10 | 13 |
| hapra_mafa_2 | exact mirror full adder of drive 2, the fast ripple cell: the carry stage's CI branch and the CO inverter in three fingers, the S inverter in two | 27 | 46 |

hapra_ama2_2, hapra_maji_2 and the half adder are not built yet. signoff/pending lists every cell, view, block and study figure that is still open. The cell report is doc/cells.rst, the study of the 16-bit adders built from the cells is doc/study.rst, and the project's design review is doc/design_review.rst.

## Baseline

The installed kit (ihp-sg13g2 0.3.0, sg13g2_stdcell 0.1.4) has no sg13g2_fa_1. The baseline full adder is therefore the nearest that the kit serves, a full adder of kit gates: two sg13g2_xor2_1 for S, and sg13g2_and2_1 with sg13g2_a21o_1 for CO, 28 sites in all.

## Use

    make         # layouts, LEF, CDL, extracted netlists, Liberty (tt, ss), Verilog and the routed blocks under build/
    make test    # unit tests, make, the pin-access run, the Metal2 blockage and the ABC read, then signoff run signoff/hapra.toml beside the Icarus bench and the CI study
    make metal2  # Metal2 blockage of every built cell, from its LEF (check/metal2.tcl)
    make study   # routes rca16_exact_2 and the k = 4 blocks, which CI does not, then every study block at tt, ss and ff, and doc/study.rst (about an hour on 8 cores)
    make abc     # each Liberty mapped by Yosys and ABC beside the kit's typical Liberty
    make adder-hook  # add16_rtl again with the flow's Kogge-Stone carry map, with and without the hook

model/reference.py holds the intended function of every cell and of the 16-bit ripple-carry blocks, written from the papers' truth tables alone. The project's tests and benches compare against it, and its command line serves them.

    python3 model/reference.py table hapra_ama2_1                # header, then one row per input vector
    python3 model/reference.py pairs 10000 1                     # seeded operands, "a b ci" a line
    python3 model/reference.py histogram rca16_ama2_k4 10000 1   # signed errors, "error count" a line
    python3 model/reference.py mae rca16_ama2_k4                 # every case of the approximate low-order bits
    python3 model/reference.py cases 4                           # every pair of the 4 low-order bits, upper bits 0

A block is named as the block writer names it (rca16_exact, rca16_kit, rca16_VARIANT_kK, hapra_library or the add16_rtl blocks).

The truth bench, bench/truth.tcl, is run by signoff as one [[bench]] for each built cell, at tt and ss, on the netlist that `signoff extract` writes. Rows are numbered in binary with the first input most significant. The inputs are driven through a sequence in which every ordered pair of rows occurs as two consecutive steps, which reaches each row from every row, itself included. The sequence takes each row i in turn, followed by the pair i, j for every j above i, and is closed by row 0 (65 steps for three inputs, 17 for two). Each step lasts 2 ns with 100 ps ramps and 5 fF on each output, and every output and the supply are sampled 100 ps before the next step starts. A sample reads as 1 at or above 90% of vdd, as 0 at or below 10%, and as X in between. A row takes the level that every step landing on it reads, and reads X when any of those steps reads X or two of them disagree. This catches an output that no device drives in some row, because such an output keeps the level of the row before. An X differs from every reference value, and the row is named on stderr with the rows before it and the voltages read after each. The bench prints these figures.

| figure | meaning | spec row |
|---|---|---|
| mismatch_rows | rows where any output differs from `model/reference.py table CELL` | at most 0 |
| s_errors, co_errors | rows where S or CO differs from `model/reference.py table full_adder`, for cells with S and CO | none |
| transistors | transistors in the simulated netlist, m= counted as parallel devices | none |
| transistor_mismatch | transistors against the cell's rows in cells/topology.tcl, as a magnitude | at most 0 |

A failed ngspice run, a garbled, missing or repeated sample, a sample past the last step, a row that no step visits, a supply sample more than 1 mV from the corner's vdd, a reference that fails or cannot be parsed, and a cell missing from the topology table or the netlist make the bench exit non-zero with no figure.

## Characterisation

The characteriser, char/characterise.tcl, writes build/lib/hapra_tt.lib and build/lib/hapra_ss.lib from ngspice 45 runs on build/extracted/CELL.spice, the netlists that `signoff extract` writes and signoff simulates. `make lib` runs both.

| corner | models | vdd | temperature |
|---|---|---|---|
| tt | mos_tt of cornerMOSlv | 1.20 V | 25 C |
| ss | mos_ss of cornerMOSlv | 1.08 V | 125 C |

Tables are 7 by 7 on the kit's index values: input transition 18.6 ps to 2.51 ns, and load 1 to 300 fF (1 to 600 fF for a cell of drive 2). A point is added halfway into an interval where a table bends sharply, that is, where the straight line between two points misses the parabola through them and a neighbour by more than 2.5% and 1 ps at the interval's middle. Every table of one input takes the points added for any of them, so a table can be 9 by 8. Each table is declared under a template of its own size (delay_9x8, for example), and the header declares each template once with the index of the first table of that size. ABC, which Yosys calls with the Liberty in every synthesis, stops on an assertion when a table's index differs in size from its template's, although OpenSTA and signoff accept either form. Delays are taken at 50% and slews from 20% to 80% of vdd, and the input is a straight ramp whose 20 to 80% time is the table's transition. Each output of each input has one timing arc for each unate sense, with a `when` that lists the side states giving that sense. Every arc holds, at each grid point, the slowest of the side states that were swept for it. These states are chosen from a screen of every side state at the four corners of the table: the slowest at each corner, and any state within 2% or 0.5 ps of it in delay whose output slew differs from the slowest's by more than 2% and 0.5 ps. Each output has one internal_power group for each input and side state that moves it, with a `when` that names the state, as the kit writes them for sg13g2_xor2_1, so every side state is swept over the grid on both edges. The energy tables stay on the kit's 7 by 7 grid, and only the states and edges that some timing table holds are run at the points added for bends. Its rise_power and fall_power are the energies of the input edges that make the output rise and fall. The internal energy of an edge is the supply energy from the start of the ramp to the end of the point's window, less the leakage of the state after the edge over that window and the load's C V^2 for every output that rises, and it is shared equally by the outputs that the edge moves (A of hapra_ama4_1 moves S and CO under B=0 CI=1). All outputs carry the point's load. The supply and input charges are the trapezoid over ngspice's own time points (its `integ` function), because `meas tran ... integ` read 0.15% low at a 15 ps print step. Input edges that move no output have no energy in the Liberty, as in the kit. Pin capacitance is the input's charge over the swing at 18.6 ps and 1 fF, averaged over its side states, and leakage is written for every input state.

Each run folder under build/char holds its own .spiceinit, which sets num_threads=1 and loads the four ihp-sg13g2 OSDI models by full path. A run covers one input under one side state and loops over its points in one ngspice process. Each point stops once the outputs have settled, by a window taken from the screen, and a point whose outputs end more than 2% of vdd from their rails fails the run. The print step, which also bounds ngspice's internal step, is a tenth of the fastest output slew expected at the point, from 1 to 40 ps. Runs share the cores (`nproc` workers), and the characteriser prints the runs and their time in core-minutes. A failed ngspice run, a garbled or missing result, a measure that failed (an output that never crosses a threshold), an input ramp that ends more than 1 mV from its rail and an output that ends short of its rail make the characteriser exit non-zero with no Liberty.

`make abc`, which `make test` runs, maps a small registered adder (tests/cases/abc_design.v) with each built Liberty beside the kit's typical one, as the flow's synthesis reads them: Yosys maps the flip-flops with `dfflibmap` on the kit's file and the logic with `abc -liberty` on both files, with the flow's ABC script (abc_speed.script) and the platform's driver and load (ABC_DRIVER_CELL, ABC_LOAD_IN_FF). The merged SCL cache goes into the run folder, so a file is always converted afresh. check/abc.tcl fails on a Yosys error, an ABC assertion, a merged SCL conversion that falls back to the Liberty, a template that ABC cannot find, a netlist that is not fully mapped, and an ABC pass that takes no cell of the file under test. ABC takes hapra_maji_1 for the carry when nothing marks it dont_use, so that cell is the proof that the file was read. tests/cases/abc_oversize.lib, one table of 3 by 2 under a 2 by 2 template, must stop ABC on its assertion (test abc-1.2), and tests/cases/abc_sized.lib, the same table under a template of its size, must map (test abc-1.3).

The Liberty header names the corner and holds a digest of the extracted netlists, the characteriser's sources, the kit's model and OSDI files and the ngspice version. gen/verilog.tcl writes a specify block into each module, whose delays are the cell_rise and cell_fall of each arc in build/lib/hapra_tt.lib at 18.6 ps and 6 fF.

## Energy bench

The energy bench, bench/energy.tcl, is run by signoff as one [[bench]] for each built cell at tt and ss, on the netlist that `signoff extract` writes, and holds the committed Liberty of the corner (views/lib) to its own simulation. Its decks, its integral and its reading of the Liberty are its own, and it takes nothing from char/ (it shares only the truth bench's .spiceinit writer and netlist reader). From cells/functions.tcl it lists every input, output and side state that needs an internal_power group, and it fails when the Liberty lacks one, has one that moves no output or lacks a leakage state. Each group is simulated in exactly the state that its `when` names, at the third input transition and the third load of the Liberty's power template (174 ps and 39 fF), rise and fall in separate ngspice runs that start from the operating point before the edge. Every output carries that load. The input is a straight ramp whose 20 to 80% time is the transition. The supply current is written with `wrdata` and integrated by the trapezoid rule in the bench over 2 ns from the start of the ramp, and every output must lie within 1% of vdd of its rail at both ends of the window. The internal energy subtracts the leakage of the state before the input's 50% point and of the state after it, each from the bench's own operating points, and C V^2 for each output that rises. It is shared equally by the outputs that the edge moves.

| figure | meaning | spec row |
|---|---|---|
| energy_groups, energy_tables | internal_power groups of the cell, and their rise and fall tables | none |
| energy_deviation_pct | largest deviation of the bench's energy from the table, as a magnitude, in percent of the table value, or of 1 fJ where the table value is under 1 fJ | at most 10 |
| leakage_states, leakage_deviation_pct | input states, and the largest deviation of the bench's leakage from the leakage_power group | at most 10 |
| cv2_rise_fj, cv2_fall_fj, cv2_internal_fj | hapra_mafa_1 only (`--probe A S`): supply energy added by 10 fF on S where S rises and where it falls, and the internal energy moved on either edge, A moving under each side state (the farthest from 14.4 fJ, and the largest magnitudes) | 12.96 to 15.84, at most 1.4 and at most 3.6 at tt |

An energy under 1 fJ is held to 0.1 fJ, because the supply current stays above the operating point's leakage for nanoseconds after the outputs settle. `tclsh doc/probes/energy_window.tcl hapra_mafa_1 tt 1.07 2` runs the bench with a window of 1.07 ns, about the characteriser's at that point, and of 2 ns. The energy of every edge grew, by 0.006 to 0.093 fJ over the 36 tables, so a table value under 1 fJ depends on where the window ends by more than 10%. Leakage needed no such floor: the bench's operating points agreed with the Liberty within 0.001% in every state. The C V^2 figures are the second source of the energy (10 fF at 1.2 V is 14.4 fJ). Because S falls as A rises where B is unequal to CI, they also catch a bench that takes the input edge for the output edge, which the planted fault energy_labels_by_input_edge shows. The fault ama4_1_energy_scaled scales the four rise_power tables of hapra_ama4_1 CO from A in views/lib/hapra_tt.lib by 1.25, and must fail ama4_1_energy_deviation. `tclsh tests/faults/scale_energy.tcl` and `tclsh tests/faults/halve_delay.tcl` rewrite the two Liberty faults after every `make views`.

A failed ngspice run, a missing, empty or garbled `wrdata` file or leakage line, a Liberty that cannot be read, has other units or lacks the power template, and an output that has not settled make the bench exit non-zero with no figure.

## Ripple bench

The ripple bench, bench/ripple.tcl, is run by signoff as one [[bench]] for each cell whose CO follows CI (hapra_mafa_1, hapra_ama1_1, hapra_ama2_1, hapra_ama3_1 and hapra_mafa_2), at tt and ss, on the netlist that `signoff extract` writes. It chains five copies of the cell, CO of each on CI of the next, with A and B held in a propagate state and 3 fF on every S. The fifth copy is only the load of the fourth copy's CO. CI of the first copy is a straight ramp from rail to rail in 50 ps. It rises 0.1 ns into the run and falls 2 ns later, and each edge is judged over a window of 2 ns from the start of its ramp. The print step is 1 ps. At the start and end of each window every CO and S must lie within 1% of vdd of the rail that the cell's function gives.

The propagate states are the states of A and B in which CO equals CI for both values of CI. They are found from the CO expression in cells/functions.tcl: A=0 B=1 and A=1 B=0 for the exact carry, and A=1 B=0 alone for approximations 1 and 3, whose CO is 1 whenever B is. Each propagate state has its own ngspice run, and no other state is simulated. The per-bit delay is the time from the 50% crossing of CO of the second copy to that of the third. Each CI edge takes all its figures from the state in which it is slower.

The kit-gate adder is chained in the same bench, from the netlists that `signoff extract signoff/hapra.toml sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1` writes into build/extracted. Its instances and pins are those that the block writer gives each bit of rca16_kit, so CI is on A1 of sg13g2_a21o_1 and on B of the sum's sg13g2_xor2_1, the faster pin of each. Its propagate states follow from the functions of its gates in the same way.

CI of the third and fourth copies passes through a 0 V source, and the third copy has a supply of its own. The CI capacitance is the charge into CI of the third copy over the window of the rising edge, divided by vdd. The energy of one carry transition is the supply energy of the third copy over the window of a CI edge, averaged over the rising and falling edges. It includes the charge that the third copy delivers into CI of the fourth and into its S load, and its leakage over the window, which is not subtracted.

| figure | meaning | spec row |
|---|---|---|
| delay_rise_ps, delay_fall_ps | per-bit delay of the cell on the rising and the falling CI edge | none |
| kit_delay_rise_ps, kit_delay_fall_ps | per-bit delay of the kit-gate adder | none |
| ratio_rise, ratio_fall | the cell's per-bit delay over the kit-gate adder's, on each edge | at most 0.9 for each drive-2 cell, none for drive 1 |
| ci_capacitance_ff | CI capacitance | none |
| carry_energy_fj | energy of one carry transition | none |

A drive-2 cell whose ratio exceeds 0.9 on either edge at either corner stands on signoff/pending with its ratio.

With `--second`, which every bench of signoff/hapra.toml uses, the bench adds a second source for every kind of figure, judged at tt and ss. The Liberty is that of the corner (views/lib), read at the CI slew of each edge (20 to 80%, on CI of the third copy) and at the load of the third copy's CO (the charge into CI of the fourth copy over the edge's window, divided by vdd). Its CI to CO arc is the positive-unate timing group whose `when` covers the state of the edge, and the bench fails when there is not exactly one. The gate of the kit-gate adder that drives CO, sg13g2_a21o_1, is also simulated alone in one run from A1 to X. A2 and B1 are held at their levels in the state, A1 is a straight ramp whose 20 to 80% time is the kit-gate chain's CI slew, and X carries the kit-gate chain's load, each edge with its own. The two edges of the kit-gate adder are close, so there the sense row, not the tolerance, is what catches an edge taken for the other.

| figure | meaning | spec row |
|---|---|---|
| liberty_rise_ps, liberty_fall_ps | cell_rise and cell_fall of the CI to CO arc | none |
| liberty_rise_pct, liberty_fall_pct | their deviation from the per-bit delay, in percent of the bench's figure, as a magnitude | at most 15 |
| liberty_sense | 1 where fall less rise has the same sign in the arc as in the bench, else 0 | at least 1 |
| kit_gate_rise_ps, kit_gate_fall_ps | A1 to X delay of sg13g2_a21o_1 alone | none |
| kit_gate_rise_pct, kit_gate_fall_pct | their deviation from the kit-gate adder's per-bit delay, as a magnitude | at most 10 |
| kit_gate_sense | 1 where fall less rise has the same sign for the gate alone as for the chain, else 0 | at least 1 |
| liberty_ci_capacitance_ff, ci_capacitance_pct | rise_capacitance of CI, and the deviation of the CI capacitance from it, in percent of the Liberty's, as a magnitude | at most 10 |
| liberty_carry_energy_fj, carry_energy_pct | mean over both edges of the internal energy of every group that the edge moves in its state (CO and S from CI), each read at its output's load in the chain, with C V^2 of every output that rises, and the deviation of the carry energy from it, in percent of the Liberty's, as a magnitude | at most 10 |

The capacitance and energy are held to 10%, as the energy bench holds each internal_power table, so a factor of two (50% low or 100% high) fails by far. The Liberty's CI capacitance is a mean over the side states at 18.6 ps and 1 fF, while the bench's comes from one state at the chain's slew, so the two are not expected to agree exactly.

A failed ngspice run, a missing, empty or garbled `wrdata` file, a run that ends before its last window closes, a CO of the second or third copy that never crosses 50% on an edge, a net that has not settled, and a cell whose CO follows CI in no state make the bench exit non-zero with no figure. With `--second`, so does a Liberty that cannot be read, has other units or thresholds than 1 ns, 1 pF, 50% and 20 to 80%, or lacks an internal_power group of an output that the edge moves.

The bench also runs by hand on any netlist. SIGNOFF_DIR, SIGNOFF_HEADER (a models include that sets the vdd parameter, such as the header.spice that signoff writes into each run folder), SIGNOFF_NETLIST, SIGNOFF_VDD and PDK_ROOT must be set, and SIGNOFF_CORNER as well with `--second`. `--function CELL` takes the function of another cell in cells/functions.tcl, for a netlist whose cell has none yet, `--liberty` names another Liberty and `--kit` another folder of kit netlists.

## Blocks

The block writer, block/rca16.tcl, writes a registered 16-bit ripple-carry adder into build/block/BLOCK: its structural netlist (BLOCK.v), its constraints (BLOCK.sdc, a 5 ns clock on clk), the flow's config.mk and dont_touch.tcl. Every input and output passes through a sg13g2_dfrbpq_1 on clk with the asynchronous reset rst_n, 50 flip-flops in all. Each full adder's instances are named adderN, or adderN_ROLE where a bit takes several cells, and the carry into bit N is carry[N].

| port | direction | width |
|---|---|---|
| clk, rst_n | input | 1 |
| a, b | input | 16 |
| ci | input | 1 |
| s | output | 16 |
| co | output | 1 |

| block | full adders from bit 0 up | routed by `make` |
|---|---|---|
| rca16_exact | 16 hapra_mafa_1 | yes |
| rca16_exact_2 | 16 hapra_mafa_2 | no, `make study` routes it |
| rca16_kit | 16 full adders of kit gates: sg13g2_xor2_1 for A ^ B and for the sum, sg13g2_and2_1 and sg13g2_a21o_1 for the carry, with the carry on A1 of the a21o and B of the second xor2 | yes |
| rca16_ama2_k4, rca16_ama2_k8 | 4 or 8 hapra_ama2_1, hapra_mafa_1 above | k = 8 |
| rca16_ama4_k4, rca16_ama4_k8 | 4 or 8 hapra_ama4_1, hapra_mafa_1 above | k = 8 |
| rca16_ama1_k4, rca16_ama1_k8 | 4 or 8 hapra_ama1_1, hapra_mafa_1 above | k = 8 |
| rca16_ama3_k4, rca16_ama3_k8 | 4 or 8 hapra_ama3_1, hapra_mafa_1 above | k = 8 |
| hapra_library | 2 hapra_ama4_1, 2 hapra_ama3_1, 2 hapra_ama2_1, 2 hapra_ama1_1, 4 hapra_mafa_1, 2 hapra_mafa_2, then 2 exact full adders of three hapra_maji_1 and two sg13g2_inv_1 each | yes, the routed block of signoff |

The carry pins of rca16_kit are the faster ones, which a mapper would give a late carry. The majority full adder of hapra_library takes CO from the first inverting majority through an inverter, and S = !maj(CO, !maj(A, B, !CI), !CI).

`make route` places and routes hapra_library, rca16_exact, rca16_kit, the k = 8 blocks and add16_rtl (section Adder hook) with OpenROAD-flow-scripts on its ihp-sg13g2 platform ($FLOW_HOME, /opt/orfs/flow by default). `make study` routes rca16_exact_2 and the k = 4 blocks itself, and CI routes none of them. block/route.tcl starts every flow at once, each in build/flow/BLOCK with a whole share of the cores (`nproc` over the number of blocks, rounded up), and prints each block's time in core-minutes. Another list of blocks can be given (`make route ROUTED="rca16_ama2_k4 rca16_ama4_k4"`). Each block is run by one `make finish` of the flow, because with SYNTH_NETLIST_FILES the flow writes no canonical RTLIL and every later call would start again from synthesis.

| setting | value |
|---|---|
| SYNTH_NETLIST_FILES | the writer's netlist, so synthesis never changes it |
| ADDITIONAL_LEFS, ADDITIONAL_GDS | build/lef and build/gds of the block's hapra cells, the GDS written from the same build/mag as the layout that signoff judges |
| ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS | build/lib/hapra_tt.lib and build/lib/hapra_ss.lib |
| ADDITIONAL_FAST_LIBS | build/lib/hapra_ff.lib once `make corners` writes it; not set until then |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2 |
| DIE_AREA, CORE_AREA | 140 by 140 um, with a 100 by 100 um core 20 um inside it for the platform's power ring |
| PRE_FLOORPLAN_TCL | dont_touch.tcl |
| tracks, routing layers | the platform's make_tracks.tcl, Metal2 to Metal5 |

The platform builds LIB_FILES from its typical files alone and leaves ADDITIONAL_LIBS out, so OpenROAD would time nothing through the adder if the Liberty came in there. Test block-2.1 reads `make print-LIB_FILES` for hapra_tt.lib. The Liberty gives each family one footprint, so the resizer may swap drives. dont_touch.tcl therefore marks every adderN instance and the carry and sum nets dont_touch before the floorplan. It joins VDD and VSS first, because the flow's global_connect skips dont_touch instances (ODB-0383) and the routed block would otherwise leave every adder's supplies open. After each flow, check/cells.tcl holds the routed netlist (6_final.v) to the written one: every adder instance must be there with its master, no other instance may be named adderN, and the count of each hapra cell must match. Flip-flops, buffers and inverters that the flow adds outside the adders are its own. signoff's routed check judges hapra_library: it must use every cell of the library as now drawn and pass the kit's DRC and LVS.

## Adder hook

A user's RTL reaches hapra_mafa_1 through the flow's own adder hook. The flow's synthesis runs Yosys's extract_fa and then the techmap named by ADDER_MAP_FILE. flow/adders.v is that techmap for the ihp-sg13g2 platform, which ships none because the kit has no full adder. Each $fa bit with three live inputs becomes hapra_mafa_1 (A, B and C on A, B and CI). A bit with a constant input stays generic logic (a majority and an XOR of three) for ABC, because hapra_ha_1 is not drawn yet. These lines in a design's config.mk bring the library in, with HAPRA set to the hapra checkout after `make layout`, which writes the GDS under build/gds:

    HAPRA = /path/to/hapra
    HAPRA_CELLS = hapra_mafa_1 hapra_maji_1 hapra_ama2_1 hapra_ama4_1 hapra_ama1_1 hapra_ama3_1 hapra_mafa_2
    export ADDITIONAL_LEFS = $(foreach cell,$(HAPRA_CELLS),$(HAPRA)/views/lef/$(cell).lef)
    export ADDITIONAL_GDS = $(foreach cell,$(HAPRA_CELLS),$(HAPRA)/build/gds/$(cell).gds)
    export ADDITIONAL_TYP_LIBS = $(HAPRA)/views/lib/hapra_tt.lib
    export ADDITIONAL_SLOW_LIBS = $(HAPRA)/views/lib/hapra_ss.lib
    export ADDER_MAP_FILE = $(HAPRA)/flow/adders.v
    export DONT_USE_CELLS = hapra_ama1_1 hapra_ama2_1 hapra_ama3_1 hapra_ama4_1 hapra_maji_1
    export SYNTH_OPERATIONS_ARGS = -booth
    export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

The platform adds its own cells to DONT_USE_CELLS. The approximate cells are named there because no mapper should pick them on its own, and hapra_maji_1 because ABC otherwise takes it for plain logic (it did for every carry of tests/cases/abc_design.v). ADDITIONAL_FAST_LIBS is added once `make corners` writes hapra_ff.lib. SWAP_ARITH_OPERATORS must stay unset.

SYNTH_OPERATIONS_ARGS decides how many bits reach the hook. Unless it is set, the flow's synthesis adds a Kogge-Stone carry map (lcu_kogge_stone.v) before extract_fa runs, and only 9 of the 16 bits of `a + b + ci` keep three live inputs, the rest of the prefix tree having constant inputs. Set to `-booth`, which also gives multipliers full-adder trees, it leaves the carry to ripple through 16 full adders, each taking the carry of the bit below on CI (test hook-1.1). A user who wants the prefix adder keeps the flow's default and gets 9 hapra_mafa_1 (test hook-1.2).

tests/cases/add16_rtl.v is a registered 16-bit adder written as `{co, s} = a + b + ci`, with the ports and registers of the rca16 blocks. The block writer sets it up with the lines above (build/lef and build/lib in place of views/, the same files after `make views`) and without SYNTH_NETLIST_FILES or dont_touch, so the flow synthesises it, and `make` places and routes it as add16_rtl. After the flow, check/rtl.tcl counts the hapra cells of the routed netlist and fails below 14 hapra_mafa_1, check/supplies.tcl reads the routed database in OpenROAD and fails unless every hapra instance has VDD on a power net and VSS on a ground net, and the Icarus bench simulates the routed netlist against `model/reference.py histogram add16_rtl 10000 1` (one bin, error 0). `make adder-hook` routes the same RTL with the flow's default SYNTH_OPERATIONS_ARGS, with the hook (add16_rtl_prefix) and without any hapra line (add16_rtl_plain).

The three blocks were routed on the same 140 um die with the 5 ns clock of the rca16 blocks. Area is the flow's standard-cell area without fill (finish__design__instance__area__stdcell of 6_report.json), which holds the 50 flip-flops (2449.4 um^2) and the buffers and delay cells that the flow adds. Slack is the flow's worst setup slack, on its typical Liberty files (LIB_FILES).

| block | SYNTH_OPERATIONS_ARGS | hook | hapra_mafa_1 | area (um^2) | worst setup slack (ns) |
|---|---|---|---|---|---|
| add16_rtl | -booth | yes | 16 | 4066.1 | 2.102 |
| add16_rtl_prefix | the flow's default | yes | 9 | 4592.2 | 2.748 |
| add16_rtl_plain | the flow's default | no | 0 | 5005.9 | 3.423 |

add16_rtl comes from `make` at commit e865fcd, and the other two from the route step of `make adder-hook` (`tclsh block/route.tcl add16_rtl_prefix add16_rtl_plain`) at commit fada29f on the same build. Each of the three routed netlists gave one bin of error 0 in the Icarus bench. The rippling adder of hapra_mafa_1 is 940 um^2 smaller than the flow's own prefix adder in kit gates and 1.3 ns slower, which the 5 ns clock absorbs.

tests/hook.test runs the adder steps of the flow's synthesis (synth, extract_fa, the techmap and the generic techmap) in Yosys on small combinational designs, and proves each mapped netlist equal to its RTL with `sat` over the hapra Verilog models. Copies of flow/adders.v with S and CO swapped, with a wrong generic carry and without the constant guard fail (tests hook-2.1 to 2.3).

## Icarus bench

The Icarus bench, bench/icarus.tcl, simulates the registered 16-bit blocks in Icarus Verilog and holds their errors to model/reference.py. `make icarus` writes the structural netlists with block/rca16.tcl (build/block/BLOCK/BLOCK.v) and runs the bench on every block of the table above. `make icarus-routed` runs it on the routed netlists of hapra_library and add16_rtl (build/flow/BLOCK/results/ihp-sg13g2/BLOCK/base/6_final.v), with the run folders under build/icarus/routed. The testbench instantiates the netlist's one module, which the flow names after the design (add16_rtl for the three synthesised blocks). The kit's Verilog also serves the buffer, antenna and fill cells that the flow adds. `make test` runs both while signoff runs.

Each netlist is compiled with views/verilog/hapra.v and the kit's sg13g2_stdcell.v and sg13g2_udp.v, and simulated without delays. Icarus 12 leaves the delayed nets of the kit's $setuphold undriven, so its flip-flops read x, and the bench stops when iverilog or vvp is older than 13. The testbench is written into the block's run folder under build/icarus. It resets the block, applies the pairs of `model/reference.py pairs 10000 1` one a clock cycle on the falling edge, and writes a, b, ci, s and co of each pair after the second rising edge, once the pair has passed the input and output registers. The signed error of a pair is the simulated {co, s} less a + b + ci. The histogram of these errors must equal `model/reference.py histogram BLOCK 10000 1` in every bin. `--seed` gives another seed, and `--netlist` simulates another netlist of one block.

The bench prints one line for each block with its pairs, its bins, and "equal" or the number of differing bins and the first three of them. For rca16_ama2_k4 it also checks review finding R3 and prints both figures. Over the 512 low-order cases of `model/reference.py cases 4`, the simulated mean absolute error must equal that of `model/reference.py mae rca16_ama2_k4`, 1852/512, as a fraction. Over the 10,000 pairs it must lie within four standard errors of 1852/512, the standard error being the sample standard deviation of the absolute error over the square root of the number of pairs. Seed 1 gives 3.5989, which is 0.0183 from 3.6172 against a limit of 0.1554.

A failed iverilog or vvp run, a missing output file, a garbled output line, an x or z in s or co, a pair count other than the reference's, a pair out of order or unlike the reference's, and a reference command that fails or cannot be parsed fail the block. The bench exits non-zero when any block fails or differs.

## Study

The study, study/run.tcl, repeats the comparison of Section 2.4 of "A study of approximate full adders in a 32-bit ripple-carry adder" on the 16-bit blocks of the block writer, beside rca16_kit, the same block in kit gates. Each block is simulated in ngspice from its routed netlist: the extracted netlist of every full adder (build/extracted, from `signoff extract`, the kit cells of rca16_kit included), the wire capacitance of every adder net from the routed SPEF to ground, and the D-pin capacitance of sg13g2_dfrbpq_1 from the kit's Liberty of the corner on each output. The flow writes the SPEF with PIN_CAP NONE, so a net's total is wire alone, and the same wires serve every corner. Every input of the adders (a_q, b_q and carry[0]) is an ideal source with a straight ramp of 50 ps from 20% to 80% of vdd.

A vector goes from one operand pair to the next. Its run starts from the operating point of the first pair, ramps every changing input at time zero and stops at the end of the corner's window. The pairs are those of `model/reference.py pairs N 1`, so every block sees the same vectors, and a run of 20 vectors shares its first 20 with a run of 200.

| figure | definition |
|---|---|
| delay | latest 50% crossing of any output (s and co), pulses that return included, less the 50% crossing of the inputs |
| energy | vdd times the supply current from the start of the ramp to that crossing, plus vdd times the charge that the rising input sources deliver over the same time (the input energy, also its own column) |
| settled energy | the same two integrals over the whole window |
| no crossing | vectors in which no output crosses 50%; they have no delay or energy and keep their settled energy |
| ripple | delay of a = 0xFFFF, b = 0 with ci rising and with ci falling |
| mean absolute error | mean of the absolute error of `model/reference.py histogram BLOCK 10000 1` |
| energy x delay^2 | mean energy times the square of the mean delay |
| sites | width of the adder cells of the routed block, from their Liberty areas |

| corner | models | vdd | temperature | window | step |
|---|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | 3.1 ns | 10 ps |
| ss | mos_ss | 1.08 V | 125 C | 4.7 ns | 10 ps |
| ff | mos_ff | 1.32 V | -40 C | 2.2 ns | 10 ps |

The window of a corner is the longest ripple of any block with a full carry chain plus a margin of 0.4 ns, rounded up to 0.1 ns. In the run of `make study` at commit fedfb84 the longest ripples were those of rca16_exact with ci falling, 2689 ps at tt, 4272 ps at ss and 1732 ps at ff. The blocks of approximation 4 are left out, because their carry chain is cut (CO = A), and a = 0xFFFF, b = 0 moves no output there. The study fails when a ripple and the margin exceed the window, and when any cell output or net between cells of any run lies more than 1% of vdd from both rails at the end of the window. The step is the print step of `.tran`, which also bounds ngspice's internal step. `make study` reruns the first five vectors of rca16_exact at a fifth of the step, and doc/study.rst names every vector whose delay moves by more than 1 ps.

Statistics are the mean and median of delay and energy over the vectors that have them. Each block is set against rca16_exact and rca16_kit, and each variant against the others at the same k. rca16_exact_2 is an exact block, so it is set against the two baselines alone, and its mean absolute error of 0 leaves it out of the error table of doc/study.rst. Each comparison is a paired difference over the vectors that both blocks have, with the standard error of the mean difference and a bootstrap standard error of the difference of medians (1000 resamples of the vectors, seed 1, study/statistics.tcl). A difference under two standard errors is written as not resolved.

| run | blocks | vectors | corners |
|---|---|---|---|
| CI (`make study-ci`, in `make test`) | rca16_exact, rca16_kit and the k = 8 blocks | 20 | tt |
| `make study` | every rca16 block, rca16_exact_2 included (it routes rca16_exact_2 and the k = 4 blocks itself) | 200 at tt, 100 at ss and ff, 200 for rca16_exact and rca16_kit at every corner | tt, ss, ff |

Both runs also take the longest ripples of every block and, at tt, these second sources on rca16_exact. Each must pass, or the study fails.

| second source | figure | limit |
|---|---|---|
| OpenSTA on the routed rca16_exact with the tt Liberty (study/opensta.tcl), A = 0 and B = 1 by case analysis, 50 ps on CI of adder0, rise and fall apart | delay of 0x0000 + 0xFFFF with ci rising and with ci falling | each edge within 15%, and fall less rise of the same sign and within 30% |
| internal energy of every bit from hapra_tt.lib at its own slew and loads, plus C V^2 of every carry net | energy of 0x0000 + 0xFFFF with ci rising | within 30% |
| C V^2 of carry[0], its wire and the CI pin of adder0 from hapra_tt.lib | input energy of the same vector | within 30% |
| 10 fF added to carry[8] (rising) and to sum[8] (falling) in the same vector | settled energy | moves by C V^2 (14.4 fJ) within 10% on the rising net, by less than a tenth of it on the falling net |
| LEF SIZE of every adder cell | sites | equal |
| `model/reference.py mae BLOCK`, every case of the approximate low-order bits | mean absolute error over the 10,000 pairs | within four standard errors |

The vector 0x8000 + 0 to 0x7FFF + 1 of rca16_exact, whose s[15] falls and rises again, is run beside them, and the study fails when it has no delay. Energy times delay squared from one mean pair is held to a hand figure in test study-8.1.

The run of `make study` at commit 03e4054, which wrote doc/study.rst, simulated 2429 runs in 366.3 core-minutes (3707 s on 6 workers, beside a CI run on the other 2 cores) and read the other 2457 from the waves of the run at commit fedfb84, after about 40 minutes of characterisation and of routing thirteen blocks.

Each run keeps its folder under build/study/CORNER/BLOCK/VECTOR with its deck, log and waves. A later run whose deck is unchanged (the deck names the digests of every netlist it includes, of the kit's model and OSDI files and of the ngspice version) reads the kept waves instead of simulating again, so after a change to the statistics or the report `make study` simulates nothing, although it still characterises the cells and routes the blocks first. A kept run whose log does not end with ngspice's own last line, or whose figures cannot be read, is simulated again. The report is written only when every check of the study passes. The study prints its runs and their time in core-minutes. A failed ngspice run, a missing, empty or garbled wave file or end value, a run that ends short of the window, an unsettled net, a ripple past the window, a garbled SPEF, pair or histogram, a block that is not routed and a second source past its limit make the study exit non-zero.

## Views

`make views` copies the small views (CDL, LEF, Verilog, Liberty) from build/ into views/ for commit, and CI compares the committed copies with the ones it has just built. `make leaves` repaints cells/leaf/*.mag from cells/leaf/stacks.tcl after a leaf is changed.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off (DRC, abutment, LVS, extraction, LEF, logic, Liberty and its arcs against ngspice, rebuilt views, faults); only a last line SIGNOFF PASS is signed off |
| Magic 8.3 with the kit's tech file | layout, GDS and LEF |
| KLayout and the kit's DRC deck | run by signoff |
| OpenROAD with OpenROAD-flow-scripts' ihp-sg13g2 platform | pin access of every built cell (check/access.tcl, in `make test`), and placement and routing of the blocks (block/route.tcl, in `make`). A warning from OpenROAD's LEF parser fails the pin-access run. |
| ngspice 45 | the characteriser (char/), and run by signoff |
| OpenSTA (sta) | second source of the study's delay on the routed rca16_exact (study/opensta.tcl) |
| Yosys with ABC | the flow's synthesis of add16_rtl, check/abc.tcl (`make abc`) and the proofs of flow/adders.v (tests/hook.test) |
| Icarus Verilog 13 | compile check of the Verilog models in `make test`, and the Icarus bench of the 16-bit blocks (bench/icarus.tcl, `make icarus`) |
| tclsh 8.6 with tcltest | generators, project checks and their tests |
| Python 3.11 with pytest | the reference model and its tests (model/, in `make unit`) |

The kit is read from $PDK_ROOT/ihp-sg13g2. The Makefile and .ci/run export PDK=ihp-sg13g2, because the machine's default PDK is another kit. .ci/run installs make, patch (which signoff needs to plant faults) and tcl8.6 from Debian where they are missing. When the python3 first on PATH cannot import pytest, .ci/run installs it for that python3, with Debian's python3-pytest if it is Debian's own python3 and with pip otherwise (the machine's python3 is pyenv's 3.11, which Debian's package does not serve), and fails if pytest still cannot be imported. signoff, Magic 8.3, KLayout, ngspice 45, Icarus Verilog 13, Yosys (which the flow runs even on a given netlist) and OpenROAD with the platform under $FLOW_HOME are taken from the machine, and .ci/run fails when one is missing. Debian serves no signoff, no Magic and no OpenROAD, and its ngspice (44) and Icarus (12) are older than the versions the project was run with.

## Layout of the repository

| path | contents |
|---|---|
| cells/topology.tcl | transistor table of every cell (name, type, drain, gate, source, bulk, W, L) |
| cells/functions.tcl | Boolean function of every output |
| cells/template.tcl | row template and the design rules the generator relies on |
| cells/leaf/stacks.tcl, cells/leaf/*.mag | hand-placed leaf stacks and the Magic layouts painted from them |
| cells/floorplan.tcl | recipe of each variant and drive: leaves, flips and wiring |
| gen/ | writers of the layout (cell.tcl, leaf.tcl, paint.tcl, magic.tcl), LEF, CDL and Verilog, and the Liberty reader of the Verilog writer |
| char/ | characteriser: arcs from the function, ngspice decks and their measurements, Liberty writer |
| block/ | block writer (rca16.tcl) and the flow driver (route.tcl) |
| flow/ | adders.v, the flow's ADDER_MAP_FILE |
| check/ | switch-level check of the topology table, pin-access run of the LEF in OpenROAD, Metal2 blockage, the ABC read of the Liberty, adder cells, hapra count and supplies of a routed block |
| bench/ | truth and energy benches, run by signoff on the extracted netlists, and the Icarus bench of the blocks |
| study/ | transient study of the blocks, its statistics, second sources and report (doc/study.rst) |
| model/ | reference.py, the intended function of every cell and block, and its pytest tests |
| views/ | committed CDL, LEF, Verilog and Liberty |
| signoff/ | signoff configuration, locked limits and the pending list |
| tests/ | unit tests (tests/run.tcl), their inputs in tests/cases and planted faults in tests/faults |
