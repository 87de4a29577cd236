Design review
=============

This table follows the findings of the plan's design review (R1 to R8 serious, M1 to M6 minor), the three cases of a second review of the plan (C1 to C3), the reviews of the first and second amendments (P1 to P6, Q1 to Q5), the findings of the review of the third amendments (S1 for the adder hook, and S9 to S14 for the study) and the misses of the project's own checks. For each it gives the failing case, the fix, and the test or run that covers it. A finding whose test belongs to a later build step names that step and keeps a row on signoff/pending, given in the last column, until the test exists.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - The ihp-sg13g2 platform builds LIB_FILES without ADDITIONAL_LIBS, so OpenROAD times nothing through a hapra cell, and a shared footprint lets the resizer swap drives.
     - Liberty through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, one footprint for each family, dont_touch on every adder instance of a study block.
     - block/rca16.tcl names build/lib/hapra_tt.lib in ADDITIONAL_TYP_LIBS and build/lib/hapra_ss.lib in ADDITIONAL_SLOW_LIBS. Test block-2.1 runs the flow's ``make print-LIB_FILES`` and finds hapra_tt.lib beside the kit's typical file. dont_touch.tcl marks every adder instance and the carry and sum nets before the floorplan (test block-1.9), and after each flow check/cells.tcl holds the routed netlist to the written adders (tests block-3.1 to 3.12: a swapped master, a missing adder, a clone of a hapra cell, an added adderN instance and a garbled or missing netlist fail). In the CI runs of commits f487344 and 7722e57 on 2026-12-20 every routed block held its adders as written, and the flow's worst path of rca16_exact ran through the 16 hapra_mafa_1 on their Liberty. ADDITIONAL_FAST_LIBS waits for hapra_ff.lib. Pending as review:R1 and lib:ff.
   * - R2
     - serious
     - The study's delay measured on the wrong edge of ci still lies within the 15% and 30% windows of its OpenSTA comparison.
     - Rise and fall are compared apart, and the sign of fall less rise must agree.
     - study/timing.tcl holds the study's delay of 0x0000 + 0xFFFF in rca16_exact to OpenSTA's on the routed block (study/opensta.tcl, A = 0 and B = 1 by case analysis, whose ``when`` conditions it checks, 50 ps on CI of adder0), each edge within 15% and fall less rise of the same sign and within 30%. Tests timing-1.6 and 1.7 feed the falling figure in place of the rising one with the preview's 2.46 and 2.80 ns, where each edge alone lies within 15%, and fail on the sign. Tests timing-1.2 to 1.5, 1.8 and 1.9 put each limit just past and just inside on both sides. The CI study runs the comparison at tt: in the CI run of commit fe4f7ae (2 cores) the study gave 2373.2 ps with ci rising and 2666.9 ps with ci falling against OpenSTA's 2211.5 and 2566.1 ps, 7.3% and 3.9% apart, with differences of 293.7 and 354.6 ps, 17% apart.
   * - R3
     - serious
     - The mean absolute error of rca16_ama2_k4 over 10,000 seeded pairs never equals the exact 1852/512.
     - The exact value is checked over the 512 low-order cases, and the sample within four standard errors.
     - model/test_reference.py (pytest in ``make unit``): test_low_order_mae_ama2_k4 counts the 512 low-order cases and gets exactly 1852/512, and test_seeded_mae_ama2_k4_within_four_standard_errors holds the 10,000 pairs of seed 1 (3.5989, standard error 0.0388) within four standard errors of it. bench/icarus.tcl, in ``make test``, simulates rca16_ama2_k4 in Icarus on the same 512 cases and gets exactly 1852/512, and on the 10,000 pairs of seed 1 it gets 3.5989, 0.0183 from 3.6172 against a limit of 0.1554 (tests icarus-4.1 to 4.8 hold the figure just inside and just past four standard errors on both sides). The study's column is the mean of the absolute error of ``model/reference.py histogram BLOCK 10000 1`` for every block, and the study fails unless it lies within four standard errors of ``model/reference.py mae BLOCK`` (tests study-7.1 to 7.4). doc/study.rst gives both for every approximate block.
   * - R4
     - serious
     - Characterising every side state on full grids needs over 200 core-minutes against a budget of 50.
     - The slowest side state is chosen at the table's corners and alone swept, S and CO share a run, the grid loops in one ngspice process, and the print step stays at 20 ps or more.
     - ``make`` prints the characterisation time. The CI run of commit cac4c7f printed "characterise: 187 runs, 15.5 core-minutes in 119 s on 8 workers" for the four built cells at tt and ss, which is 3.9 core-minutes a cell against the 5 a cell of the plan's CI budget (50 core-minutes for ten cells at tt and ss). With six cells the CI run of commit 7722e57 printed "characterise: 276 runs, 27.5 core-minutes in 210 s on 8 workers", 4.6 core-minutes a cell. The screen runs every side state at the four corners of the table. The grid is swept for the slowest state at each corner, and for any state within 2% or 0.5 ps of it in delay whose slew differs from the slowest's by more than 2% and 0.5 ps, because a near tie leaves signoff's choice of state open. The points added where a table bends sharply are run after the grid, for the same states. The print step follows the output slew (see the misses below) and is up to 40 ps on slow edges.
   * - R5
     - serious
     - The first CI plan took 64 to 72 minutes on 8 cores and up to 199 on 2.
     - Only hapra_library and the CI study blocks are routed, Icarus runs on structural netlists, the CI study has 20 vectors at tt, and signoff runs beside the study.
     - CI prints the time of ``make test`` and the cores it had: 359 s on 8 cores for commit cac4c7f. Of that, the pin-access run of the four built cells, which the plan's budget leaves out, took 138 s on 8 threads (about 18 core-minutes), and the characterisation 119 s (15.5 core-minutes). The CI run of commit f487344 printed 848 s on 8 cores. Of that, the characterisation took 183 s (23.5 core-minutes), the routing of hapra_library and the four CI study blocks 342 s (32.7 core-minutes, five flows at once on 2 threads each), the pin-access run 142 s on 8 threads (about 19 core-minutes), and the Icarus bench 31 s for the seven structural netlists and 5 s for the routed hapra_library, while ``signoff run`` ran beside it. With six cells and seven routed blocks the CI run of commit 7722e57 printed 951 s on 8 cores: characterisation 210 s (27.5 core-minutes), routing 343 s (41.8 core-minutes, seven flows on 2 threads each), pin access 176 s on 8 threads (about 23 core-minutes), and the Icarus bench 43.7 s for the eleven structural netlists and 4.7 s for the routed hapra_library. The study is timed in CI: on a clean clone of commit fe4f7ae confined to 2 cores with ``taskset -c 0,1`` and an empty HOME, while ``make study`` ran on the other six, ``make test`` took 2797 s and passed. Of that, the characterisation took 527 s (17.4 core-minutes), the routing of seven blocks 962 s (32.0 core-minutes), the pin-access run 568 s on 2 threads, the Icarus bench 48 s, and the CI study 557 s (137 runs, 18.4 core-minutes) beside ``signoff run``. With add16_rtl routed as an eighth block, the CI run of commit 14666c8 printed 975 s on 8 cores (routing 363 s, 42.8 core-minutes, one thread a flow), and the same commit confined to 2 cores with ``taskset -c 0,1`` printed 3402 s, within the 60 minutes with 198 s to spare. Of that, the routing took 1238 s (40.7 core-minutes) and the CI study 710 s (23.4 core-minutes). With hapra_mafa_2 and its ripple benches, the CI run of commit 79df564 printed 1658 s on 8 cores: characterisation 342 s (45.1 core-minutes, beside a ripple probe on one core), routing of eight blocks 429 s (50.2 core-minutes), pin access of seven cells 341 s on 8 threads, and signoff's spec check 313 s beside the Icarus bench and the CI study. A clean clone of commit aa5910a confined to 2 cores with ``taskset -c 0,1``, beside ``make study`` on the other six, took 5873 s: characterisation 1363 s (45.1 core-minutes), routing 1455 s (48.1 core-minutes), pin access 1422 s on 2 threads, and signoff's arcs and spec checks 1043 and 1307 s. That run failed on the fault mafa_carry_cut, whose patch no longer applied after the exact adders' wiring became one proc, and the patch was rewritten for it. The 60 minutes on 2 cores are not met, and the row review:R5 stands on signoff/pending with these figures.
   * - R6
     - serious
     - With an empty HOME no .spiceinit is read and the kit's models fail to load. The kit's own .spiceinit finds the OSDI files through $PDK, which names another kit on these machines.
     - Every run folder gets a .spiceinit that loads the four ihp-sg13g2 OSDI models by full path and sets num_threads=1. The Makefile and .ci/run export PDK=ihp-sg13g2.
     - CI runs ``make test`` with an empty HOME. The characteriser writes a .spiceinit into each of its run folders under build/char with the four OSDI paths under $PDK_ROOT/ihp-sg13g2 and num_threads=1, and the truth bench does the same in its signoff folder.
   * - R7
     - serious
     - A fault that patches a source is not caught unless its build remakes what signoff reads, and a build that fails counts as a crash.
     - Each layout fault's build remakes only the patched cell, with relative paths, into the paths signoff reads.
     - The faults check of ``signoff run``: the cut carry node of hapra_mafa_1 (tests/faults/mafa_carry_cut.patch, built by ``tclsh gen/cell.tcl mafa 1``) fails lvs in CI. The swap of A and CI in hapra_ama4_1 (tests/faults/ama4_1_a_ci_swap.patch, built by regenerating its CDL into views/cdl and its layout) passes lvs, because both views are swapped, and fails the truth bench's spec row ama4_1_mismatch_rows (4 rows at tt) and the logic check, as two [[fault]] entries. The halved Liberty delay (tests/faults/ama2_1_liberty_delay_halved.patch, written by tests/faults/halve_delay.tcl from views/lib/hapra_tt.lib, no build) fails arcs on the A to CO rise table of hapra_ama2_1. With the Liberty in place, the A/CI swap fails the logic check on the Liberty function of CO too.
   * - R8
     - serious
     - A committed ff Liberty that CI does not build breaks the rebuilt check, and a writer that writes the committed path compares a file with itself.
     - Every writer writes under build/, ``make views`` copies into views/, hapra.toml's [[rebuilt]] names the tt and ss Liberty, and hapra_corners.toml has its own for ff.
     - The rebuilt check of ``signoff run`` compares views/cdl, views/lef, views/verilog, views/lib/hapra_tt.lib and views/lib/hapra_ss.lib with the files that CI has just built under build/. The ff entry comes with ``make corners``. Pending as review:R8.
   * - M1
     - minor
     - A pending row for the missing sg13g2_fa_1 either stops signoff or can never be removed.
     - The README records that the kit has no sg13g2_fa_1 and that the baseline is a full adder of kit gates.
     - The README, section Baseline. No pending row.
   * - M2
     - minor
     - A drive-2 table that stops at 300 fF is extrapolated in a block, where the kit's drive-2 loads reach 600 fF.
     - Drive-2 tables use the kit's drive-2 load index.
     - char/characterise.tcl takes the load index from the drive in the cell's name, 1 to 300 fF for drive 1 and the kit's 1 to 600 fF for drive 2. Test liberty-4.3 finds every table of hapra_mafa_2 in both committed Liberty files ending at 0.6 pF and every table of the drive-1 cells at 0.3 pF.
   * - M3
     - minor
     - C V^2 summed over every switched net counts falling nets that draw nothing from VDD.
     - Only rising nets are counted, and 10 fF probes on a rising and a falling net check the sense.
     - study/second.tcl sums the internal energy of hapra_tt.lib for every bit of 0x0000 + 0xFFFF with ci rising in rca16_exact and C V^2 of the carry nets, which rise, and holds the study's energy of that vector within 30% (tests study-7.10 and 7.11, just past 30% on either side, and half and twice). The same vector is run with 10 fF added to carry[8], which rises, and to sum[8], which falls: the settled energy must move by 14.4 fJ within 10% and by less than 1.44 fJ (tests study-7.5 and 7.6, a probe that swaps the two nets fails). In the CI run of commit fe4f7ae the energy was 435.3 fJ against 208.2 fJ internal and 228.2 fJ C V^2 (0.3% apart), and the probes moved the settled energy by 14.29 fJ and 0.16 fJ.
   * - M4
     - minor
     - Area in sites and energy times delay squared have no second source.
     - Sites from the LEF SIZE, and the product from one mean pair by hand.
     - The study takes each block's sites from the Liberty area of every adder cell of its routed netlist and fails unless the LEF SIZE gives the same (tests study-7.7 to 7.9). Tests study-8.1 (150 fJ at 2.5 ns is 937.5 fJ ns^2) and statistics-8.1 (100 fJ at 2 ns is 400, and 4 ns gives 1600) hold energy times delay squared to hand figures.
   * - M5
     - minor
     - With unpaired vectors the standard error of the mean delay is larger than the effect of k = 4.
     - One seeded vector set for every block, paired differences with their standard error, figures from ``make study`` only.
     - Every block runs the vectors of ``model/reference.py pairs N 1`` (test study-9.4). study/statistics.tcl pairs the vectors that both blocks have and gives the standard error of the mean difference and a bootstrap standard error of the difference of medians (tests statistics-4.1 to 5.4, 7.1 to 7.6). doc/study.rst is written by ``make study`` alone and names its command, commit and date.
   * - M6
     - minor
     - ngspice takes two threads by default.
     - num_threads=1 in every run's init and in signoff's [spice] init.
     - signoff/hapra.toml sets it in [spice] init, and each run folder of the characteriser and of the truth bench has it in its .spiceinit.

Cases of the second review
--------------------------

C1 was shown with the planned netlist in ngspice, and C2 and C3 were checked against the plan by reading. Each holds for the plan, so its rule is written into the part's entry on signoff/pending and is checked when the part is built. Of the parts they name, hapra_ama2_1 and hapra_ama3_1 are built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - rule for the part
     - covered by
   * - C1
     - serious
     - hapra_ama2_1 as planned (14 transistors) drives S from the CO pin, so S switches only after CO and its delay grows with the CO load, which the S tables do not index. hapra_ama2_2 and hapra_ama3_1 share the fault.
     - S is driven from CON through its own two inverters, so that no output pin feeds another. The planned counts rise by two transistors each (16 for hapra_ama2_1, 13 for hapra_ama3_1, 20 for hapra_ama2_2), and the cell report lists the difference from the papers.
     - Shown by ``tclsh doc/probes/run.tcl doc/probes/c1_ama2_s_from_co.sp`` (the planned netlist with hapra's device sizes, tt, 6 fF on S): after A rises, S falls 132 ps later with 1 fF on CO and 1231 ps later with 300 fF, and CO rises 92 and 1021 ps later. By hand, 300 fF charged to half of VDD by the 173 uA that the 1.00 um pmos gives there (``doc/probes/pmos_current.sp``, an ngspice operating point) takes 1.04 ns, against the simulated 0.93 ns increase of the CO delay. hapra_ama2_1 is built with S from CON through two inverters of its own, 16 transistors. The same probe on its extracted netlist (``tclsh doc/probes/run.tcl doc/probes/c1_ama2_built.sp`` after ``signoff extract signoff/hapra.toml``, tt, 6 fF on S) gives an S delay of 136 ps with 1 fF on CO and 132 ps with 300 fF, while CO moves from 88 to 1025 ps. The planned netlist, run again beside it, gave 132 and 1231 ps. hapra_ama3_1 is built the same way, 13 transistors, and ``tclsh doc/probes/run.tcl doc/probes/c1_ama3_built.sp`` on its extracted netlist (B = 0, CI = 1, so that A moves both outputs) gives an S delay of 136 ps with 1 fF on CO and 132 ps with 300 fF, while CO moves from 87 to 1024 ps. hapra_ama2_2 must show the same (build step 3). Pending as cell:hapra_ama2_2.
   * - C2
     - serious
     - A vector whose outputs pulse and return (rca16_exact from 0x8000 + 0 to 0x7FFF + 1) changes no output, so the study drops it, although it is among the slowest. A last-settling bit that returns is ignored, and the energy integral stops at the 50% crossing.
     - Delay is taken to the last 50% crossing of any output, pulses included. A vector in which no output crosses 50% has no delay. It is counted and reported, left out of the delay and energy statistics, and counted in the settled energy. The energy and the window follow P3 and P4.
     - study::figures takes the latest crossing of any output, with each output's last crossing (tests study-1.1 to 1.3, three crossings of one output and unequal crossings in both orders). Test study-2.2 holds a pulse that returns to its return, and study-2.1 a vector with no crossing to no delay and its settled energy. The CI study and ``make study`` run 0x8000 + 0 to 0x7FFF + 1 on rca16_exact and fail when it has no delay. In the CI run of commit fe4f7ae that vector took 2278.5 ps to the last crossing of s[15], against 2373.2 ps for the full ripple of 0x0000 + 0xFFFF.
   * - C3
     - serious
     - hapra_ff.lib is committed but neither ``make`` nor CI rebuilds it, so after a layout change it can describe the old layout while CI passes and the pending list is empty.
     - A release needs SIGNOFF PASS from ``make corners`` on the release commit, and a pending row stands whenever the extracted netlists differ from those the ff Liberty was made from.
     - Not built yet. Pending as lib:ff.

Review of the first amendments
------------------------------

A block of 32 hapra_mafa_1, 8 hapra_maji_1 and 76 flip-flops stopped in global routing with DRT-0073 on every CI pin of hapra_mafa_1, and the plan was amended for it. One more reviewer read the amendments.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - P1
     - serious
     - Two pins 0.34 um apart in y that are each reachable only inside the same window of about 0.35 um in x pass a check of each pin alone, and still fail in the router, because their two Via1 need about 0.45 um between them for the Metal2 pads.
     - The pin-access run reads back the access pattern that OpenROAD chose for each placed instance and fails when a connected pin is not in it, or when a pin has fewer than two access points.
     - check/access.tcl in ``make test`` (every built cell, 224 placements each), with its tests in tests/access.test: two pins reachable only in one window 0.30 um wide (no valid pattern), pins with exactly one and exactly two access points, and a one-point pin beside a wide one in both orders.
   * - P2
     - serious
     - Seven x origins in R0 and MX alone check placements that a block never uses and miss most that it does, because a 3.78 um row takes eight phases against the 0.48 um Metal1 tracks, and detailed placement also uses MY and R180.
     - Each cell is placed at 7 x origins, 8 row phases and the orientations R0, MX, MY and R180, 224 placements.
     - check/access.tcl derives the offsets from the platform's make_tracks.tcl. Test access-1.1 holds the count at 224 with the 7 x offsets, the 8 row phases and the four orientations.
   * - P3
     - serious
     - Energy integrated over a fixed window as long as the slowest ripple adds every cell's leakage for the rest of the window and flattens the differences between blocks, most at ss.
     - Energy runs from the start of the input ramp to the vector's delay and is the energy of every statistic. The settled-window energy is reported in its own column.
     - The study's energy runs from the start of the input ramp to the vector's last crossing, and the settled energy over the window is its own column (test study-2.3 by hand: 0.1 mA from the supply and 0.05 mA into rising inputs at 1.2 V give 45 fJ to a crossing at 0.25 ns, 15 fJ of it from the inputs, and 180 fJ over 1 ns).
   * - P4
     - serious
     - A window that lasts until every node settles cannot end, because a cut-off stack node drifts by leakage for tens of microseconds, and a vector with no output crossing has no last crossing to stop at.
     - The window is a number for each corner, the slowest delay of any block there plus a stated margin. At its end every cell output and every net between cells must lie within 1% of its rail, or the run fails.
     - Each corner's window is a number in study/bench.tcl, the longest ripple of any block with a full chain plus 0.4 ns. The study fails when a ripple and the margin exceed it (test study-6.1 just past and just inside), and when any cell output or net between cells ends more than 1% of vdd from its rails (tests study-2.4 to 2.6, 1.5% fails and 0.5% passes near either rail). In the ``make study`` run of commit fedfb84 the longest ripples were 2689 ps at tt, 4272 ps at ss and 1732 ps at ff, each of rca16_exact with ci falling, so the windows are 3.1, 4.7 and 2.2 ns, and every run of the 4480 settled.
   * - P5
     - minor
     - A change to the characteriser alone rewrites the tt and ss Liberty and leaves hapra_ff.lib with old tables, while the extracted netlists stay the same, so no pending row appears.
     - Each Liberty header holds a digest of its netlists, the characteriser's sources, the model files and the ngspice version, and ``make test`` compares the ff digest with the tt digest.
     - The comment of each Liberty header holds the digest (char::digest). The comparison of the ff digest with the tt digest comes with ``make corners``. Pending as review:P5 and lib:ff.
   * - P6
     - minor
     - The routing budget rested on a trial with site-aligned tracks, which no longer holds with the platform's tracks.
     - One block is timed again after the pin repair, and the budget row stays pending until then.
     - Five blocks were routed on the platform's tracks after the pin repair. In the CI run of commit f487344, block/route.tcl printed 5.8 to 7.4 core-minutes a block (rca16_kit 5.8, rca16_ama4_k8 6.3, hapra_library 6.6, rca16_ama2_k8 6.6, rca16_exact 7.4), each with 0 violations after detailed routing and 0 antenna violations in the flow's logs. rca16_ama2_k4 and rca16_ama4_k4, routed by ``tclsh block/route.tcl rca16_ama2_k4 rca16_ama4_k4`` at the same commit, took 6.8 and 7.0 core-minutes on 4 threads each.

Review of the second amendments
-------------------------------

Three probes of the landed step-1 cells led to the second amendments: a routed block of the four cells, a chain of extracted carries against the kit-gate adder, and a Liberty whose rise_power tables of hapra_ama4_1 CO from A were scaled by 1.25, which signoff passed. One reviewer read the amendments.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - Q1
     - serious
     - The A to CO table of hapra_ama4_1 had no ``when``, and its four side states differ in delay by well under 1%. Under B=0 CI=1 the A edge also moves S, and its energy is halved between the outputs. A bench written apart cannot know which state the characteriser took, so a correct Liberty could fail 10% or a 1.25 scaling could pass.
     - The Liberty has one internal_power group for each side state with a ``when`` that names it, and an edge's energy is split equally among the outputs it moves. The energy bench simulates exactly the state that each ``when`` names.
     - char/characterise.tcl (char::energies) and bench/energy.tcl, run by signoff at tt and ss with the rows NAME_energy_deviation and NAME_leakage_deviation. The fault ama4_1_energy_scaled fails ama4_1_energy_deviation. Tests energy-1.2 to 1.8 (a missing group, a group that moves no output, two groups for one state, a missing leakage state), energy-5.4 (an energy halved between two outputs) and char-9.1 (the characteriser's tables of both outputs of hapra_ama4_1 from A under B=0 CI=1). One departure: an energy under 1 fJ is held to 0.1 fJ and not to 10% of itself, because ``tclsh doc/probes/energy_window.tcl hapra_mafa_1 tt 1.07 2`` found every edge's energy 0.006 to 0.093 fJ higher with a 2 ns window than with 1.07 ns (test energy-6.8). No leakage state needed a floor.
   * - Q2
     - serious
     - The drive-2 aim held at tt and ss, but the ripple bench ran at tt only and was no signoff bench, so a drive-2 cell at 0.95 at ss would pass every check.
     - The ripple bench runs at tt and ss in ``make test``, and a drive-2 cell above 0.9 at either corner stands on signoff/pending with its ratio.
     - signoff/hapra.toml runs the ripple bench (bench/ripple.tcl) as a [[bench]] for each cell whose CO follows CI, at tt and ss, in the ``signoff run`` of ``make test``, with the spec rows mafa_2_ripple_ratio_rise and mafa_2_ripple_ratio_fall of at most 0.9 at both corners. hapra_mafa_2 meets both at both corners (doc/cells.rst, section Ripple speed). hapra_ama2_2 gets its rows when it is drawn, and its pending row says so.
   * - Q3
     - serious
     - The carry of the kit-gate adder ripples through sg13g2_a21o_1, and the plan did not say which pin takes CI. With CI on A1, the faster pin, the two-finger point reads 0.86 and 0.95, not 0.82 and 0.89.
     - CI goes to A1 of the a21o and B of the sum's xor2 in the ripple bench and in rca16_kit alike, and the cell report gives the CI capacitance and carry energy that the sizing costs.
     - The bench builds the kit-gate adder from the block writer's own bit of rca16_kit, so CI reaches A1 of sg13g2_a21o_1 and B of the sum's sg13g2_xor2_1 in the bench as in the block (tests ripple-1.2 and 1.3, and block-1.4 for rca16_kit). The cell report gives the CI capacitance and carry energy of every cell whose CO follows CI beside its ratios.
   * - Q4
     - serious
     - A C V^2 source on one rising output of a positive-unate arc gives the same 14.4 fJ when rise and fall are labelled by the input edge, or when C V^2 is subtracted on a falling output too.
     - The probe runs on S of hapra_mafa_1 from A with B unequal to CI, a negative-unate arc, on both output edges.
     - bench/energy.tcl ``--probe A S`` with the rows mafa_1_cv2_rise (12.96 to 15.84 fJ), mafa_1_cv2_fall (at most 1.4 fJ) and mafa_1_cv2_internal (at most 3.6 fJ) at tt. The fault energy_labels_by_input_edge, which takes the input edge for the output edge, fails mafa_1_cv2_rise. Tests energy-2.1 and 2.2 (S falls as A rises under B=0 CI=1) and energy-7.1 (the figures with unequal edges in both orders).
   * - Q5
     - minor
     - With four approximate variants built, CI routes hapra_library and six study blocks, not five, so the routing budget was short by about a minute on 8 cores.
     - The budget counts seven routed blocks at 6 to 9 core-minutes each.
     - CI routes hapra_library and the k = 8 blocks of every built approximate variant with rca16_exact and rca16_kit, seven blocks with approximations 1 to 4 built. In the CI run of commit 7722e57 they took 5.3 to 6.7 core-minutes each, inside the 6 to 9 of the budget or under it, and 41.8 core-minutes in all against the 60 of the budget's routing row. add16_rtl, the RTL block of the adder hook, is the eighth. In the CI run of commit 14666c8 it took 6.0 core-minutes and the eight blocks 42.8 in all.

Review of the study amendment
-----------------------------

The review of the third amendments found S1 in the adder hook. A preview of the study on routed blocks found S9 after that review, and a review of the amended study found S10 to S14. S2, S3 and S5 concern the ripple bench of build step 3 and are covered below. S4 and S6 to S8 concern make corners, the budget and build step 4, and come with them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - serious
     - The RTL test asked for at least 14 hapra_mafa_1 in a routed 16-bit ``a + b + ci``, but the flow's default synthesis adds a Kogge-Stone carry map before extract_fa runs, and only 9 of the full adders found keep three live inputs.
     - The README lines and the RTL test set SYNTH_OPERATIONS_ARGS to ``-booth``, without that map, and leave SWAP_ARITH_OPERATORS unset, and the README says what the flow's default gives.
     - block/rca16.tcl writes add16_rtl with SYNTH_OPERATIONS_ARGS = -booth and without SWAP_ARITH_OPERATORS, and test block-4.3 reads the README's lines through the flow's make and finds the same settings. Test hook-1.1 maps a 16-bit ``a + b + ci`` through the flow's adder steps in Yosys with ``-booth`` and finds 16 hapra_mafa_1, each on the carry of the bit below, and test hook-1.2 finds 9 with the flow's Kogge-Stone carry map. ``make`` routes add16_rtl and fails below 14 hapra_mafa_1 (check/rtl.tcl). In ``make`` at commit e865fcd it held 16, with 4066.1 um^2 and 2.102 ns of slack, and the flow's default gave 9 in add16_rtl_prefix (``make adder-hook`` at commit fada29f). The README gives both.
   * - S2
     - serious
     - The ripple bench took the slower of A = 1, B = 0 and A = 0, B = 1 and failed a chain whose CO never crosses 50%, but the CO of approximations 1 and 3 is 1 for either CI when A = 0 and B = 1, so both cells would fail at both corners.
     - The propagate states come from the function, and a missing crossing fails only in such a state.
     - bench/ripple.tcl takes the states of A and B in which CO equals CI from the CO expression in cells/functions.tcl. Test ripple-1.1 finds both states for the exact carry and A = 1, B = 0 alone for approximations 1 and 3, tests ripple-2.1 and 2.4 find no other state in the decks, and tests ripple-3.2, 3.3 and 4.5 fail a chain that never crosses in a propagate state. hapra_ama1_1 and hapra_ama3_1 run at tt and ss in every ``signoff run``.
   * - S3
     - serious
     - The Liberty second source held the CI to CO arc within 15%, but the two edges of hapra_mafa_2 lie about 9% apart and those of the kit-gate chain 5%, so swapped edges passed, and the kit-gate figure was compared with nothing.
     - Each edge within 15% of the Liberty with fall less rise of the same sign, and for the kit-gate chain one sg13g2_a21o_1 from A1 at the chain's slew and load, each edge within 10% with the same sign.
     - Every ripple bench runs with ``--second``, and spec rows at tt and ss hold liberty_rise_pct and liberty_fall_pct to 15, kit_gate_rise_pct and kit_gate_fall_pct to 10, and both senses to 1. Tests ripple-6.2 and 6.7 feed the CI-falling delay in place of the rising one and fail, tests ripple-6.3 and 6.8 fail swapped edges (for the gate alone only on its sense), and tests ripple-6.5 and 6.9 put each tolerance just past and just inside on both sides. The CI capacitance and carry energy are held to the Liberty within 10% (tests ripple-6.13 and 6.14).
   * - S5
     - serious
     - A project test of a delay just past 0.9 would judge signoff's own spec row.
     - That case is dropped, and the bench's own limits keep their tests.
     - No project test reads the 0.9 rows. The bench's own limits have cases just past them: the 15% and 10% windows (tests ripple-6.5 and 6.9), the 10% of capacitance and energy (6.13 and 6.14), the settling within 1% of vdd (3.4) and a crossing that turns back (3.6).
   * - S9
     - serious
     - A vector of a routed 16-bit block costs about 8 core-seconds at tt and 12 at ss, so 500 vectors at three corners on ten blocks need about 37 core-hours. The kit block was a sixth slower and costlier extracted than from its schematic, and a pulse that grazes 50% counted at a 2 ps step and not at 10 ps.
     - ``make study`` runs 200 vectors at tt and 100 at ss and ff, the window is sized on the longest ripple, the kit cells come from ``signoff extract``, and a rerun at a fifth of the step bounds the step's effect on delay.
     - ``make study`` runs 200 vectors at tt and 100 at ss and ff, 200 for rca16_exact and rca16_kit at every corner, the longest ripples and the second sources. Its run at commit 6bbdc84, on six cores beside the 2-core CI run, simulated 4480 runs in 386.4 core-minutes (3900 s), and its run at commit fedfb84, which wrote doc/study.rst with the same figures, simulated 4456 of them in 470.7 core-minutes on 8 workers (3565 s), about 6.4 and 7.8 core-hours against the 10 planned. The kit cells of rca16_kit come from ``signoff extract`` in ``make extract``. The first five vectors of rca16_exact rerun at a fifth of the step gave the same delays within 0.62 ps at tt and 0.24 ps at ss. At ff vector v001 moved by 1.1 ps (630.9 against 629.8 ps), which doc/study.rst names. Both runs of ``make study`` gave these figures.
   * - S10
     - serious
     - The energy counted only the adders' supply current, so the charge that the input flip-flops spend on the adder's pins, heavier in hapra_mafa_1, was left out.
     - The input sources' charge on rising edges times vdd is part of a vector's energy and its own column.
     - The deck sums the current of the sources whose input rises (test study-5.1), and its integral is added to the energy and reported as input energy (test study-2.3). The CI study holds the input energy of 0x0000 + 0xFFFF with ci rising to C V^2 of carry[0], its wire and the CI pin of adder0 from the Liberty, within 30%. In the ``make study`` run of commit fedfb84 it was 15.58 fJ against 15.48 fJ.
   * - S11
     - serious
     - At 100 vectors at ss the exact-to-kit delay difference is only 1.6 standard errors, medians had no standard error, and variants were compared only with exact and kit.
     - rca16_exact and rca16_kit run 200 vectors at every corner, variants are paired at the same k, medians get a bootstrap standard error, and a difference under two standard errors is not resolved.
     - ``make study`` gives ``--baseline 200``. doc/study.rst pairs every block with rca16_exact and rca16_kit and each variant with the others at the same k (test study-8.2 and 8.3 for the verdict in the report, statistics-7.1 to 7.4 just past and just short of two errors).
   * - S12
     - minor
     - The plan said the window was the slowest delay of any block, while the amendment sized it on the longest ripple.
     - One rule: the longest ripple of any block at the corner plus a stated margin.
     - As P4. The longest ripple of each block on both ci edges is a column of doc/study.rst.
   * - S13
     - minor
     - The CI study is about 136 runs, not the 10 core-minutes of the budget.
     - The budget row holds 20 core-minutes, and the 2-core CI is measured again with the study in.
     - The CI study is 137 runs: 120 vectors, 12 longest ripples and 5 runs of the second sources. It took 18.4 core-minutes in the 2-core CI run of commit fe4f7ae, where ``make test`` took 2797 s, within the 60 minutes of a CI run.
   * - S14
     - minor
     - A 10 fF probe on the net that crosses last counts only about half its C V^2 in the energy to the delay.
     - The probes compare settled energies.
     - The probes are on carry[8] and sum[8], and study/second.tcl compares their settled energies (test study-7.5).

Misses of the project's checks
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - check
     - failing case
     - now covered by
   * - check/pins.tcl (removed)
     - It passed hapra_mafa_1, whose CI pin (RECT 2.790 1.660 5.225 1.820) ran 0.18 um from A above and B below over its whole length, because it asked only whether a pin covered a crossing of 0.48 by 0.42 um tracks. No Via1 pad (0.29 by 0.21 um in the tech LEF) fits there at the 0.18 um Metal1 spacing, and the router stopped with DRT-0073 on every CI pin of a routed block.
     - check/access.tcl, which runs OpenROAD's pin_access on the platform's tech LEF, tracks and routing layers. tests/cases/access_old_ci.lef holds the old input rows and fails with no access point on CI in all 224 placements (test access-4.1). The redrawn hapra_mafa_1 passes.
   * - bench/truth.tcl, first version
     - It stepped each cell once through its eight rows in binary order. An output that no device drives in some row keeps the level of the row before, and did so for the whole 2 ns row at ss and 125 C, so a copy of the hapra_maji_1 netlist with one pull-up removed gave mismatch_rows 0 at tt and ss (only transistor_mismatch caught it).
     - The bench drives a sequence in which every row follows every row, and a row whose readings after different rows disagree reads X. The same netlist (tests/cases/truth_maji_pullup.spice, in test truth-7.14) now gives mismatch_rows 1 at tt and ss.
   * - char/characterise.tcl, first version
     - It ran every point with the planned .tran print step of 20 ps, which also bounds ngspice's internal step. signoff's arcs check then failed hapra_ama2_1 at tt on the rise slew of S from B at 174 ps and 1 fF: 21.45 ps in the table against 18.94 ps in ngspice, where 2 ps is allowed. The same point run alone in ngspice gave a slew of 18.8, 19.1, 21.0 and 24.4 ps with print steps of 1, 5, 10 and 20 ps, and a delay within 0.5% at all four.
     - The print step of each point is a tenth of the fastest output slew that the screen predicts there, from 1 to 40 ps (measure::step, test char-6.6). The arcs check passes every table of the six built cells at tt and ss. ``python3 doc/probes/fine_step.py`` reruns one run with a 2 ps step. On the grid of hapra_mafa_1 B under A=0 CI=1 at tt, and that of hapra_ama2_1 CI under A=0 B=1 at ss, the largest difference was 0.11 of the arcs tolerance (CO fall slew 248.8 against 247.5 ps).
   * - the project's energy and leakage (no own check)
     - A probe recorded in the architecture (section Characterisation) scaled every entry of the rise_power table of hapra_ama4_1 CO from A by 1.25, in build/lib and views/lib alike, and ``signoff run`` still ended SIGNOFF OPEN, because signoff's arcs check holds only the sum of rise and fall energy of one group an output within a factor of 1.35 and leaves energy and leakage to the project.
     - bench/energy.tcl holds every internal_power table at 174 ps and 39 fF and every leakage state within 10%. The same scaling, now of the four rise_power tables of CO from A, is the fault ama4_1_energy_scaled and fails ama4_1_energy_deviation.
   * - char/measure.tcl, energy by ``meas tran ... integ``
     - The first run of the energy bench put S of hapra_mafa_1 from A under B=0 CI=0 at tt, rising, at 0.832 fJ against 0.753 fJ in the table (10.5%). The same deck with the characteriser's 15 ps print step gave a supply charge of 47.419 fC by ``meas integ`` and 47.494 fC by the trapezoid over the same time points, against 47.490 fC at a 0.2 ps step. ``meas integ`` read 47.091 fC at a 40 ps step.
     - The characteriser takes the supply and input charges from ngspice's ``integ`` function, the trapezoid over every time point, which gave 47.495 fC at a 40 ps step. The same point of the rebuilt Liberty reads 0.842 fJ, and the energy bench passes every table of the six built cells at tt and ss.
   * - gen/lef.tcl and check/access.tcl
     - OpenROAD warned on each of the four LEF files (LEFPARS-2008, NOWIREEXTENSIONATPIN is obsolete), and the pin-access run, which reads them, passed.
     - gen/lef.tcl drops the statement, and the pin-access run fails on any message of OpenROAD's LEF parser. tests/cases/access_nowire.lef holds the statement and fails (test access-5.7).
   * - block/rca16.tcl, first dont_touch.tcl
     - The first routed hapra_library failed signoff's routed check on LVS (1291 nets in the layout, 1339 in the schematic), with VDD and VSS of every adder instance open in the schematic. The flow's global_connect skips dont_touch instances (ODB-0383), and the adders were marked before the floorplan.
     - dont_touch.tcl joins VDD and VSS with global_connect before it marks the adders (test block-1.9), and the routed check passes.
   * - char/liberty.tcl, one template for every table
     - Every delay table was declared under delay_7x7, although the characteriser adds points where a table bends, and 128 of the 144 delay tables of hapra_tt.lib (136 in hapra_ss.lib) held 8 to 11 index points. OpenSTA and signoff read the files, and the blocks never met ABC because SYNTH_NETLIST_FILES skips it. A synthesis with hapra_tt.lib in LIB_FILES stopped in ABC on ``Assertion '!vIndex1 || Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)' failed`` and ``ABC failed with status 6``.
     - The writer declares each table under a template of its own size (delay_9x8, for example), each template once in the header (test char-9.4 and 9.5). Test liberty-4.1 holds every table of hapra_maji_1 in the committed hapra_tt.lib to the old writer's (tests/cases/liberty_maji_7x7.lib, from commit ee9cd66) index for index and value for value, and test liberty-4.2 finds every table of both committed files under a template of its size. ``make abc`` maps a small design with each built Liberty through Yosys and ABC in ``make test`` (check/abc.tcl). The committed files pass, and a table of 3 by 2 under a 2 by 2 template stops ABC on the same assertion and fails (tests abc-1.1 to 1.3). The RTL block add16_rtl is synthesised by the flow with hapra_tt.lib in LIB_FILES.
   * - block/rca16.tcl, first netlists
     - rca16_kit and hapra_library named some instances like their output wires (adderN_half), which Verilog forbids. OpenROAD read and routed them, and iverilog refused them, so the Icarus bench failed both blocks.
     - The wires take other names (adderN_p, adderN_g, adderN_half_n). Test block-1.10 looks for a wire named like an instance in rca16_kit, hapra_library and rca16_ama4_k8, and the Icarus bench passes every block.
   * - char/characterise.tcl, screen window
     - The screen ran the four corners of each table for 0.4 ns after the ramp plus 45 ps for each fF of load. At ss the S output of hapra_mafa_2 from A under B=0 CI=1 had not risen 0.4 ns after a fast ramp at 1 fF, because CON rises through the one-finger generate pair into the three-finger CO inverter and SN waits for it (S crossed 50% about 0.6 ns after the ramp). ``make views`` stopped on four garbled results of hapra_mafa_2 at ss and wrote no Liberty.
     - The screen's window holds 1 ns after the ramp (test char-6.7). Every table of the drive-1 cells is unchanged by it, and their pin capacitances, taken over the screen's window, moved by under 0.5%.
