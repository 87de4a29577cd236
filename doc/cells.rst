Cell report
===========

The cells are drawn on the sg13g2_stdcell row: 3.78 um high, a whole number of 0.48 um CoreSite sites wide, with Metal1 rails 0.44 um wide centred on the top and bottom edges (VDD at the top), taps under both rails with single contacts on the site pitch, and the kit's NWell and pSD bands. Every nmos is sg13_lv_nmos with W = 0.70 um and every pmos is sg13_lv_pmos with W = 1.00 um, both with L = 0.13 um.

Built cells
-----------

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - sites
     - width (um)
     - transistors, extracted (n + p)
     - transistors, topology table
     - papers' count
   * - hapra_mafa_1
     - S = A ^ B ^ CI, CO = maj(A, B, CI)
     - 17
     - 8.16
     - 28 (14 + 14)
     - 28
     - 24 without output inverters ("Quality Improvement and Power Reduction in Digital Signal Processing Using Approximate Adders", Section 2.1.1), 28 with them ("A study of approximate full adders in a 32-bit ripple-carry adder", Section 3.2.1.1)
   * - hapra_maji_1
     - Y = !maj(A, B, C)
     - 7
     - 3.36
     - 10 (5 + 5)
     - 10
     - none; it is the carry stage of the 24-transistor mirror adder (first paper, Section 2.1.1)
   * - hapra_ama2_1
     - CO = maj(A, B, CI), S = !CO (approximation 2)
     - 11
     - 5.28
     - 16 (8 + 8)
     - 16
     - 14 (first paper, Section III; 32-bit study, Section 3.2.2.3)
   * - hapra_ama4_1
     - CO = A, S = CI & (!A | B) (approximation 4)
     - 11
     - 5.28
     - 15 (8 + 7)
     - 15
     - 11 without output inverters (first paper, Section III), 15 with them (32-bit study, Section 3.2.2.5)
   * - hapra_ama1_1
     - CO = B | A & CI, S = CI & !(A ^ B) (approximation 1)
     - 13
     - 6.24
     - 20 (10 + 10)
     - 20
     - 16 without output inverters (first paper, Section III), 20 with them (32-bit study, Section 3.2.2.2)
   * - hapra_ama3_1
     - CO = B | A & CI, S = !CO (approximation 3)
     - 10
     - 4.80
     - 13 (6 + 7)
     - 13
     - 11 (first paper, Section III; 32-bit study, Section 3.2.2.4)
   * - hapra_mafa_2
     - S = A ^ B ^ CI, CO = maj(A, B, CI), drive 2
     - 27
     - 12.96
     - 46 (23 + 23)
     - 46
     - none; it is hapra_mafa_1 with the carry stage's CI branch (MN0 to MN2, MP0 to MP2) and the CO inverter in three fingers and the S inverter in two

The figures come from the CI run of commit 4f98ad9 on 2026-12-19, and ``signoff extract signoff/hapra.toml`` in the same clone. The sites are those printed by ``make layout`` and equal the LEF SIZE in views/lef. The transistor counts are the sg13_lv_nmos and sg13_lv_pmos lines of build/extracted/CELL.spice, written by ``signoff extract signoff/hapra.toml`` from the GDS, and the truth bench recounts them at tt and ss against the topology table (transistor_mismatch 0 for every cell). The full adder of kit gates, the baseline, takes 28 sites. hapra_ama2_1 and hapra_ama4_1 are 11 sites wide, which meets their aim of 11 sites or fewer and is 6 sites under hapra_mafa_1 (the goals ama2_1_sites_under_mafa_1 and ama4_1_sites_under_mafa_1 ask for at least one). The rows of hapra_ama1_1 and hapra_ama3_1 come from the CI run of commit 7722e57 on 2026-12-20 and build/extracted in its clone. hapra_ama3_1 is 10 sites wide and meets its aim of 10 sites or fewer, and hapra_ama1_1 is 13 sites wide against the same aim (see the widths below). They are 7 and 4 sites under hapra_mafa_1, as signoff's goals ama3_1_sites_under_mafa_1 and ama1_1_sit

The row of hapra_mafa_2 comes from commit 2a52dab, whose layout and views are those of the later commits of its build step: the sites from ``tclsh gen/cell.tcl mafa 2``, the transistors from ``signoff extract signoff/hapra.toml`` and the truth bench of ``signoff run signoff/hapra.toml --only spec`` at commit 9c37077 (transistor_mismatch 0 at tt and ss). The plan counted 38 transistors with two fingers. The third finger was added for the ripple aim (section Ripple speed), and hapra_mafa_2 is 27 sites wide against the aim of 24 (section Width of hapra_mafa_2).

s_under_mafa_1 printed.

Function and error counts
-------------------------

The intended function of every cell is model/reference.py, written from Table I of the first paper, which agrees row by row with Table 1 of the 32-bit study (Section 3.2.3). The truth bench (bench/truth.tcl, run by signoff on the extracted netlist of each cell at tt and ss) reads every output in every input row and counts the rows where the cell differs from its own reference (mismatch_rows) and from the exact full adder (s_errors, co_errors). The counts below were printed by the benches of ``signoff run`` in the CI run of commit 4f98ad9 on 2026-12-19, and those of hapra_ama1_1 and hapra_ama3_1 in the CI run of commit 7722e57 on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - cell
     - mismatch_rows, tt and ss
     - S errors, tt and ss
     - CO errors, tt and ss
     - papers' errors (S, CO)
   * - hapra_mafa_1
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - hapra_ama2_1
     - 0, 0
     - 2, 2
     - 0, 0
     - 2, 0 (Table I; first paper, Section III; 32-bit study, Section 3.2.2.3)
   * - hapra_ama4_1
     - 0, 0
     - 3, 3
     - 2, 2
     - 3, 2 (Table I; first paper, Section III; 32-bit study, Section 3.2.2.5)
   * - hapra_ama1_1
     - 0, 0
     - 2, 2
     - 1, 1
     - 2, 1 (Table I; first paper, Section 2.1.2; 32-bit study, Section 3.2.2.2)
   * - hapra_ama3_1
     - 0, 0
     - 3, 3
     - 1, 1
     - 3, 1 (Table I; first paper, Section 2.1.4; 32-bit study, Section 3.2.2.4)
   * - hapra_mafa_2
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - hapra_maji_1
     - 0, 0
     - not an adder
     - not an adder
     - none

The error counts agree with both papers. The transistor counts disagree with them in these places:

- hapra_ama2_1 has 16 transistors against the papers' 14. Both papers take S from the carry through one buffer, and the 32-bit study takes CO from the buffer's first inverter. In hapra, CO has its own inverter and S is driven from CON through two inverters of its own, so that the S tables depend on the S load alone (review case C1).
- hapra_ama4_1 has 15 transistors. The first paper counts 11, without the two output inverters, as it counts 24 for the mirror adder. The 32-bit study counts 15 with them. The two papers therefore differ on approximation 4 by the four transistors of the output inverters, and hapra_ama4_1 less its CO and S inverters holds 11.
- hapra_mafa_1 holds 28, which is the first paper's 24 with the four transistors of the output inverters.
- hapra_mafa_2 holds 46. The papers have no drive-2 cell. It is hapra_mafa_1 with MN0 to MN2, MP0 to MP2 and the CO inverter in three fingers (18 devices more) and the S inverter in two (2 more).
- hapra_ama1_1 holds 20. The first paper counts 16 (Section III), without the output inverters, and the 32-bit study counts 8 fewer than its 28-transistor adder, with them (Section 3.2.2.2). Both papers remove eight devices from the mirror adder, and so does hapra.
- hapra_ama3_1 has 13 transistors against the papers' 11 (first paper, Section III; 32-bit study, Section 3.2.2.4, 17 fewer than 28). Both take S from the carry through one buffer, as in approximation 2, and hapra drives S from CON through two inverters of its own for the reason given for hapra_ama2_1.

The papers' text disagrees with their own tables in places, and the tables were followed. In the first paper, Section 2.1.3 writes Sum = Cout for six of eight rows where Table I gives S = !CO, the figure of approximation 3 is captioned as approximation 4, and approximation 4 stands under a heading numbered 2.1.5. The 32-bit study sends the reader to its Tables 2 and 3 for the truth tables, which are in its Table 1.

Timing and pin capacitance
--------------------------

The Liberty views (views/lib/hapra_tt.lib and views/lib/hapra_ss.lib) are written by char/characterise.tcl from the extracted netlists, and signoff's arcs check simulates each table again at one grid point and finds it within 5% or 2 ps. The table gives, for each output, the slowest cell_rise and cell_fall over its arcs at 96.6 ps input transition and 23.4 fF load (a point of the grid), and the input that gives it. Capacitance is the input's charge over the swing, averaged over its side states, at tt.

.. list-table::
   :header-rows: 1

   * - cell
     - output
     - rise, tt (ps)
     - fall, tt (ps)
     - rise, ss (ps)
     - fall, ss (ps)
     - input capacitance, tt (fF)
   * - hapra_mafa_1
     - CO
     - 208.3 from A
     - 235.5 from B
     - 317.2 from A
     - 357.5 from B
     - A 11.27, B 10.47, CI 8.50
   * -
     - S
     - 303.0 from B
     - 283.3 from B
     - 465.0 from A
     - 440.7 from B
     -
   * - hapra_maji_1
     - Y
     - 230.5 from B
     - 171.0 from B
     - 344.3 from B
     - 259.6 from B
     - A 4.65, B 5.34, C 2.97
   * - hapra_ama2_1
     - CO
     - 206.2 from B
     - 233.2 from B
     - 312.8 from B
     - 352.8 from B
     - A 4.69, B 5.46, CI 2.98
   * -
     - S
     - 254.0 from B
     - 208.8 from A
     - 383.5 from B
     - 322.4 from A
     -
   * - hapra_ama4_1
     - CO
     - 158.4 from A
     - 153.5 from A
     - 229.8 from A
     - 225.4 from A
     - A 4.57, B 3.19, CI 5.89
   * -
     - S
     - 211.4 from A
     - 205.2 from A
     - 317.8 from CI
     - 310.2 from A
     -
   * - hapra_ama1_1
     - CO
     - 204.7 from A
     - 232.3 from B
     - 310.9 from A
     - 353.0 from B
     - A 4.91, B 8.00, CI 7.56
   * -
     - S
     - 279.4 from B
     - 246.9 from A
     - 425.2 from B
     - 382.3 from A
     -
   * - hapra_ama3_1
     - CO
     - 202.7 from A
     - 224.4 from A
     - 306.9 from A
     - 342.5 from A
     - A 3.16, B 5.02, CI 3.45
   * -
     - S
     - 247.8 from A
     - 207.1 from A
     - 377.1 from A
     - 319.8 from A
     -
   * - hapra_mafa_2
     - CO
     - 226.4 from A
     - 287.6 from B
     - 343.1 from B
     - 438.5 from B
     - A 17.07, B 16.39, CI 14.16
   * -
     - S
     - 399.7 from B
     - 346.9 from A
     - 617.0 from B
     - 535.5 from A
     -

The figures were printed by ``tclsh doc/probes/liberty_point.tcl views/lib/hapra_CORNER.lib 0.0966 0.0234`` on the Liberty of commit 9788569, which the CI run of that commit rebuilt and found equal to the committed files (the rebuilt check). The rows of hapra_ama1_1 and hapra_ama3_1 were printed by the same command on the Liberty of commit 68b06a5, where the other rows are unchanged. At this point hapra_ama4_1 is the fastest cell, because CO is A through two inverters, and the S of hapra_ama2_1 rises through one inverter more than its CO. The row of hapra_mafa_2 was printed by the same command on the Liberty of commit 2a52dab, whose tables reach 600 fF, so 23.4 fF lies between its first two loads. At this small load hapra_mafa_2 is slower than hapra_mafa_1 from A and B, because its generate pair (MN3, MN4, MP3, MP4) and its sum stage keep one finger and drive CON into a CO inverter of three fingers. Only the carry from CI is faster, which is what the cell is for (section Ripple speed).

Energy and leakage
------------------

Each output has one internal_power group for every input and side state that moves it (18 groups in hapra_mafa_1 and hapra_mafa_2, 6 in hapra_maji_1, 12 in hapra_ama2_1, 9 in hapra_ama4_1, 11 in hapra_ama1_1 and 10 in hapra_ama3_1). The energy bench (bench/energy.tcl) simulates every group in the state its ``when`` names at 174 ps and 39 fF, rise and fall apart, and every leakage state, and holds each within 10% of the Liberty (of 1 fJ for a value under 1 fJ).

.. list-table::
   :header-rows: 1

   * - cell
     - internal energy, tt (fJ)
     - leakage, tt and ss (pW)
     - largest energy deviation, tt and ss (%)
     - largest leakage deviation, tt and ss (%)
   * - hapra_mafa_1
     - 0.06 to 19.80
     - 323, 1768
     - 1.76, 0.61
     - 0.000, 0.000
   * - hapra_maji_1
     - -1.54 to 9.35
     - 90, 533
     - 1.59, 3.95
     - 0.000, 0.000
   * - hapra_ama2_1
     - 5.24 to 10.65
     - 250, 1354
     - 0.18, 0.15
     - 0.000, 0.000
   * - hapra_ama4_1
     - 2.85 to 13.41
     - 239, 1308
     - 0.60, 0.40
     - 0.000, 0.000
   * - hapra_ama1_1
     - 2.57 to 16.87
     - 270, 1535
     - 1.19, 0.85
     - 0.000, 0.000
   * - hapra_ama3_1
     - 5.18 to 10.27
     - 233, 1339
     - 0.17, 0.10
     - 0.000, 0.000
   * - hapra_mafa_2
     - -0.17 to 26.59
     - 595, 3225
     - 6.53, 5.77
     - 0.000, 0.000

The internal energy is the range over the cell's rise_power and fall_power tables at that point, and the leakage is cell_leakage_power, the mean of the eight states. The figures come from the energy benches of ``signoff run`` in the CI run of commit 9788569 on 2026-12-20, on the Liberty of that commit, and those of hapra_ama1_1 and hapra_ama3_1 from the energy benches of ``signoff run signoff/hapra.toml`` on the Liberty of commit 68b06a5 (SIGNOFF OPEN, 14 checks passed, the goal of hapra_ama2_2 open). The largest energy deviation of hapra_mafa_1 at tt is S from A under B=1 CI=1, rising, at 0.060 fJ in the table against 0.077 fJ in the bench, and so is taken against the 1 fJ floor. That of hapra_maji_1 at ss is Y from C under A=1 B=0, rising, at 4.811 fJ against 4.621 fJ. Four of the six falling tables of hapra_maji_1 hold negative energies at tt, the least -1.541 fJ (Y from B under A=0 C=1), and the bench agrees with each within 0.02 fJ. A negative value means that less energy left the supply over the window than its leakage alone. The input's own driver is not counted. With 10 fF added to S of hapra_mafa_1, the supply energy grew by 14.428 fJ where S rose and by at most 0.025 fJ where it fell, and the internal energy moved by at most 0.028 fJ, against 14.4 fJ of C V^2. The row of hapra_mafa_2 comes from the energy benches of ``signoff run signoff/hapra.toml --only spec`` at commit 9c37077 (61 of 61 spec items passed), on the Liberty of commit 2a52dab, whose third load is 78 fF for drive 2.

Ripple speed
------------

In a ripple-carry adder each bit's carry passes the carry stage and the CO inverter. The ripple bench (bench/ripple.tcl, README section Ripple bench) chains four extracted copies of a cell with a fifth as the load, A and B in the slower propagate state, and measures the per-bit delay from CO of the second copy to CO of the third. The kit-gate adder, two sg13g2_xor2_1 with sg13g2_and2_1 and sg13g2_a21o_1 and CI on A1 of the a21o, is chained in the same run. hapra_mafa_2 aims at 0.9 times the kit-gate adder's per-bit delay or less on both CI edges at tt and ss, in 24 sites or fewer.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - Metal2 blockage (%)
     - per-bit delay, CI rising and falling, tt (ps)
     - ratio to the kit-gate adder, tt
     - per-bit delay, ss (ps)
     - ratio, ss
     - CI capacitance, tt (fF)
     - carry energy, tt (fJ)
   * - hapra_mafa_2
     - 27
     - 77.7
     - 85.3, 97.1
     - 0.810, 0.876
     - 136.5, 154.4
     - 0.803, 0.868
     - 15.18
     - 42.35
   * - hapra_mafa_1
     - 17
     - 85.9
     - 138.2, 158.1
     - 1.312, 1.426
     - 221.4, 251.6
     - 1.303, 1.415
     - 8.52
     - 25.94
   * - hapra_ama1_1
     - 13
     - 13.1
     - 130.3, 150.6
     - 1.237, 1.358
     - 209.9, 240.5
     - 1.235, 1.352
     - 8.17
     - 17.10
   * - hapra_ama2_1
     - 11
     - 83.1
     - 101.1, 124.6
     - 0.960, 1.124
     - 164.8, 197.9
     - 0.970, 1.113
     - 2.98
     - 19.20
   * - hapra_ama3_1
     - 10
     - 34.2
     - 101.5, 122.7
     - 0.964, 1.106
     - 165.2, 195.8
     - 0.972, 1.101
     - 3.45
     - 19.22
   * - kit-gate adder
     - 28
     - none
     - 105.3, 110.9
     - 1, 1
     - 170.0, 177.9
     - 1, 1
     - not measured
     - not measured

The delays, ratios, CI capacitances and carry energies were printed by the ripple benches of ``signoff run signoff/hapra.toml --only spec`` at commit 9c37077, on the extracted netlists of commit 2a52dab. The ss figures of CI capacitance and carry energy are 14.72 fF and 33.75 fJ for hapra_mafa_2 and 8.28 fF and 20.85 fJ for hapra_mafa_1. The sites and Metal2 blockage are those of sections Built cells and Metal2 blockage. The CI capacitance is the charge into CI of the third copy on the rising edge over vdd, and the carry energy is the third copy's supply energy over one CI edge, the mean of both edges, with the charge that it delivers to the fourth copy's CI and its own S load.

hapra_mafa_2 meets the 0.9 aim on both edges at both corners, with the falling edge (CON pulled up through two pmos in series) closest to it at 0.876. The sizing costs 1.78 times the CI capacitance and 1.63 times the carry energy of hapra_mafa_1, and 10 sites. A probe that edited the extracted netlist of hapra_mafa_1 (``python3 doc/probes/ripple_fingers.py``), with the wire capacitance of CI, CON and CO grown by a quarter, gave 0.94 and 1.01 at tt with every device of the CI branch and both inverters in two fingers, 0.94 and 0.81 with three pmos fingers there and two nmos fingers, and 0.78 and 0.85 with three fingers on both sides, which is the sizing drawn. The CO inverter's nmos and the CI branch's nmos took their third finger at no cost in width, because the pmos fingers set the number of gate columns. The drawn cell reads 0.81 and 0.88, because its CON and CI wiring is longer than the probe assumed. hapra_mafa_1 and hapra_ama1_1 ripple 1.24 to 1.43 times slower than the kit-gate adder. hapra_ama2_1 and hapra_ama3_1 ripple at 0.96 to 0.97 of it on the rising edge and 1.10 to 1.12 on the falling one, because their CI drives the carry stage alone (2.98 and 3.45 fF against 8.52 fF in hapra_mafa_1).

In the study (doc/study.rst, ``make study`` at commit 03e4054), rca16_exact_2, a registered 16-bit adder of hapra_mafa_2, ripples from 0x0000 + 0xFFFF in 1483 ps with ci rising and 1673 ps with ci falling at tt, against 1797 and 1908 ps for rca16_kit and 2343 and 2689 ps for rca16_exact. Over 200 random vectors its mean delay is 72.7 ± 8.4 ps under rca16_exact's and 22.5 ± 8.6 ps over rca16_kit's, because a random vector rarely ripples far and the slower A and B arcs weigh more, and its mean energy is 284.7 ± 7.5 fJ over rca16_exact's, in 432 sites of adders against 272 and 448.

Every bench also holds its cell's Liberty CI to CO arc, read at the chain's CI slew and load, within 15% of its per-bit delay on each edge with fall less rise of the same sign, its CI capacitance and carry energy within 10% of the Liberty's, and one sg13g2_a21o_1 simulated alone from A1 within 10% of the kit-gate adder's per-bit delay with the same sign. In the same run the largest deviations were 6.41% (Liberty arc, hapra_mafa_1, rising, tt), 7.78% (CI capacitance, hapra_ama1_1, tt), 0.61% (carry energy) and 2.73% (sg13g2_a21o_1 alone, falling, tt).

Derivation from the mirror adder
--------------------------------

Each approximate netlist in cells/topology.tcl is the mirror adder with devices removed, a removed series device leaving its two nets joined. check/switch.tcl proves for every cell that each stage output is driven from exactly one rail under all eight input vectors.

.. list-table::
   :header-rows: 1

   * - cell
     - carry stage
     - sum stage
     - output inverters
   * - hapra_ama2_1
     - complete (MN0 to MN4, MP0 to MP4), CON = !maj(A, B, CI)
     - MN8 and MP8 alone, their n3 and p3 joined to the rails, so SN = !CON
     - MN12, MP12 (S from SN), MN13, MP13 (CO from CON)
   * - hapra_ama4_1
     - MN0 and MP0 alone, n1 and p1 joined to CON, so CON = !A
     - MN5, MN6 and MP5 removed, MP9 and MP11 shorted: SN is pulled down by CI & (CON | A & B) and pulled up by !CI | (!CON & !B), which with CON = !A drive it from exactly one rail
     - MN12, MP12, MN13, MP13
   * - hapra_ama1_1
     - MN1 and MP0 removed, MN4 shorted (n2 joined to VSS): CON is pulled down by B | A & CI and pulled up by !B & !CI | !B & !A
     - MN5, MN6 and MP7 removed, MP9 and MP11 shorted: SN is pulled down by CI & (CON | A & B) and pulled up by !CI | !CON & (!A | !B), which with CON = !(B | A & CI) drive it from exactly one rail
     - MN12, MP12, MN13, MP13
   * - hapra_ama3_1
     - as in hapra_ama1_1
     - MN8 and MP8 alone, their n3 and p3 joined to the rails, so SN = !CON
     - MN12, MP12, MN13, MP13

hapra_ama1_1 keeps the sum stage of hapra_ama4_1 with MP5 in place of MP7. With CI = 1 its pull-up must conduct exactly when A differs from B, and !CON & (!A | !B) does so because !CON = A | B there. With MP7 in place of MP5, SN would float in row 011, where CON is 0 and neither B nor CI opens a path from VDD to p3. Eight devices are removed in all, as the first paper (Section 2.1.2) and the 32-bit study (Section 3.2.2.2) count for approximation 1.

For hapra_ama4_1, ``python3 doc/probes/ama4_sum_search.py`` tries every way of removing five of the sum stage's fourteen devices, each left open or shorted, with CON = !A. It prints seven netlists that drive SN from exactly one rail in every row and give the S column of approximation 4. The one used (MN5, MN6 and MP5 open, MP9 and MP11 shorted) keeps the mirror's series chain in the pull-down, so the nmos side is one diffusion without a break.

Device sizes
------------

The kit's drive-1 inverter has W = 0.74 um (n) and 1.12 um (p). hapra uses 0.70 and 1.00 um throughout, the output inverters included. hapra_mafa_2 takes its drive from fingers of the same widths. Rules pSD.i and pSD.j keep every gate 0.30 um from the kit's pSD bands, which leaves 2.82 um between them for the two diffusions and the channel. The channel needs 1.12 um for three rows of gate contacts with Metal1 between them, so the diffusions share 1.70 um.

Floorplan
---------

Each cell is assembled by gen/cell.tcl from leaf stacks (cells/leaf), placed by the recipe in cells/floorplan.tcl.

.. list-table::
   :header-rows: 1

   * - leaf
     - contents
     - used in
   * - inv_1
     - output inverter
     - every drive-1 adder, for CO, and for S in hapra_mafa_1
   * - carry_1
     - mirror carry stage, CON = !maj(A, B, CI)
     - hapra_mafa_1
   * - sum_1
     - mirror sum stage, SN = !S
     - hapra_mafa_1
   * - majority_1
     - inverting majority with its output strip
     - hapra_maji_1, hapra_ama2_1
   * - buffer_1
     - the two S inverters of approximation 2, SN = !CON and S = !SN, on one shared supply node
     - hapra_ama2_1
   * - sum4_1
     - CON = !A, the sum stage of approximation 4 and the S inverter, in one diffusion
     - hapra_ama4_1
   * - inverter_1
     - output inverter with single rail contacts, so that Metal1 on the pt row passes its supply column
     - hapra_ama3_1, for CO
   * - carry1_1
     - carry stage of approximations 1 and 3, CON = !(B | A & CI)
     - hapra_ama3_1
   * - adder1_1
     - the whole of approximation 1 in one diffusion: S inverter, sum stage, carry stage and CO inverter
     - hapra_ama1_1
   * - inverters_1
     - the two S inverters of approximation 3, SN = !CON and S = !SN, with the first gate reached from above
     - hapra_ama3_1
   * - inv_3
     - output inverter in three fingers, the outputs at its left end and in its middle joined on the B row's height, the gates joined by a poly bar at the A row's height
     - hapra_mafa_2, for CO
   * - carry_3
     - mirror carry stage with MN0 to MN2 and MP0 to MP2 in three fingers: the A and B fingers, the generate pair, then CON and the CI fingers, in one diffusion with the CO inverter
     - hapra_mafa_2
   * - inverter_2
     - output inverter in two fingers around its output strip, the gates joined by a poly bar
     - hapra_mafa_2, for S

Every gate is one poly column across both diffusions, so each nmos lies under the pmos with the same input. A gate joined to its neighbour by a poly bar in the channel (the fingers of inv_3 and inverter_2) has no contact of its own. The exceptions are the second A gate of sum4_1 (MN11) and the lone CI gate of adder1_1 (MN10), because these sum stages have one nmos more than pmos, and the first B gate of carry1_1 (MP1) and the lone B gate of adder1_1 (MP3), because the carry stage of approximation 1 has one pmos more than nmos. Such a poly stops at its contact in the channel, and the other diffusion is broken under it by the 0.21 um Activ space.

The inputs run in Metal1 along three rows in the channel between the diffusions: B on the lowest row, CI (C in hapra_maji_1) on the middle one and A on the upper one. A gate contacts its input where the row passes it. A and B gates may stand at the uncontacted pitch of 0.31 um, because their rows are far enough apart for both contact pads. The middle gate of a three-high series stack has no room for its pad at that pitch, so its two neighbours jog 0.14 and 0.03 um aside in the channel. In the carry stage the parallel A and B devices come first, A at the outer gate, so that the B row starts 1.41 um from the left edge of hapra_mafa_1 and leaves room for the CI access bar.

Nets that must cross the input rows are taken in Metal2, which the LEF lists as an obstruction:

.. list-table::
   :header-rows: 1

   * - cell
     - net
     - route
   * - hapra_mafa_1
     - CON
     - from the carry drains up to a track over the pmos row, down to the CO inverter and to the CON gate of the sum stage
   * - hapra_mafa_1
     - SN
     - from the left sum drains to the right ones over the nmos row
   * - hapra_maji_1, hapra_ama2_1
     - n1, p1
     - between the two ends of the carry stage, over each diffusion
   * - hapra_ama2_1
     - CON
     - on a track of its own at y 2.70 um, between the pmos row's contacts and the p1 link, from the CO inverter's gate through the majority stage's output strip to the first S inverter's gate
   * - hapra_ama4_1
     - SN
     - from the sum stage's nmos drain up the column to the left of the CON gate and over to its pmos drain, which takes SN on to the S inverter in Metal1
   * - hapra_ama3_1
     - CON
     - up the carry stage's output column, from its nmos drain to its pmos drain, because the two B gates stand on either side of it and the B row crosses it
   * - hapra_ama1_1
     - SN
     - up the column of its pmos drain, from the Metal1 that brings the nmos drain along the height of the rail contacts, because the CI row lies between the two drains
   * - hapra_ama3_1
     - SN
     - up the column of the first S inverter's drain, because CON reaches that inverter's gate along the pt row over it
   * - hapra_mafa_2
     - CON
     - from the CO inverter's gate via up to a track over the pmos row, over the carry stage, where it meets the pmos vias of both CON columns, to the CON gate of the sum stage. The nmos sides of the CON columns are joined along the rail contacts' row, and one column rises in Metal2 between its two vias
   * - hapra_mafa_2
     - SN
     - as in hapra_mafa_1, the sum_1 leaf being the same

The pSD bands are given to Magic as the cell property MASKHINTS_PSD, in microns. Magic 8.3.629 applies them when gen/cell.tcl writes the GDS, but saves the property empty in build/mag, so a GDS written later from a reloaded .mag lacks the bands. The GDS must therefore come from gen/cell.tcl.

Pin access
----------

The router reaches a Metal1 pin with a Via1 whose Metal1 pad is 0.29 by 0.21 um in the tech LEF, placed on the Metal2 tracks (0.42 um apart in x) and the Metal1 tracks (0.48 um apart in y) or at one of the other points that OpenROAD tries. The three input rows are 0.34 um apart with 0.18 um between them, so the pad fits on no row that has a neighbour on both sides. Every input therefore has a place where its own Metal1 takes the whole pad at 0.18 um from other Metal1 and keeps the via's Metal2 0.21 um from the cell's Metal2: a row with free bands on both sides, because the pad is centred on the row and reaches past it on both, or Metal1 of the input's own at least 0.21 um tall. An access bar is such a rectangle at least 0.71 um long (a track pitch plus the pad), which holds a whole pad on a track at every offset. cells/template.tcl holds the rule and gen/paint.tcl refuses a smaller bar.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - access
   * - hapra_mafa_1
     - CI
     - bar at x 0.515 to 1.230 um, y 1.290 to 1.685 um, at the left end of the channel under the CON via of the CO inverter, where neither A nor B runs
   * - hapra_mafa_1
     - A
     - bar at x 3.965 to 4.955 um over the A row, up to y 2.840 um, between the sum stage's SN column and its n3 links
   * - hapra_mafa_1
     - B
     - bar at x 3.965 to 4.955 um under the B row, down to y 0.890 um
   * - hapra_mafa_1
     - CO, S
     - the output strips, 0.16 um wide and 2.78 um tall
   * - hapra_maji_1
     - A, B
     - the two rows, which have the middle band free beside them
   * - hapra_maji_1
     - C, Y
     - C's own upright pad at the right end of the channel, and the output strip
   * - hapra_ama2_1
     - A, B, CI, CO, S
     - as in hapra_maji_1 for the inputs of the majority stage, and the two output strips
   * - hapra_ama4_1
     - A
     - its row widened down to y 1.270 um over x 1.535 to 2.170 um, and a bar along the B row's height from x 1.535 to 2.850 um
   * - hapra_ama4_1
     - B
     - bar at x 3.030 to 4.585 um, y 1.270 to 1.480 um, from its gate to the S strip under the CI row
   * - hapra_ama4_1
     - CI
     - its row widened up to y 2.160 um over x 3.780 to 4.215 um, between the end of the CON row and the S gate
   * - hapra_ama4_1
     - CO, S
     - the output strips
   * - hapra_ama1_1
     - CI
     - block at x 0.855 to 2.865 um, y 1.660 to 2.150 um, over the sum stage from its first CI gate, which takes its contact on the B row, to the first A gate. Its row then steps up to the A row for the carry stage's CI gate
   * - hapra_ama1_1
     - A
     - bar at x 3.115 to 3.825 um, y 2.000 to 2.550 um, up from its row into the pmos between the p3 link and the CON row
   * - hapra_ama1_1
     - B
     - bar at x 4.345 to 5.230 um, y 1.290 to 1.820 um, over its row and the CI row at its right end, where CI has stepped up
   * - hapra_ama1_1
     - CO, S
     - the output strips
   * - hapra_ama3_1
     - CI
     - block at x 0.885 to 1.760 um, y 1.660 to 2.160 um, left of the CON strap and above the B row
   * - hapra_ama3_1
     - B
     - bar at x 1.940 to 2.905 um, y 1.290 to 1.500 um, right of the CON strap
   * - hapra_ama3_1
     - A
     - block at x 2.200 to 3.005 um, y 1.680 to 2.160 um, above the B bar
   * - hapra_ama3_1
     - CO, S
     - the output strips
   * - hapra_mafa_2
     - CI
     - bar at x 1.535 to 2.260 um, y 1.290 to 1.685 um, right of the CO inverter's middle output strip, under its CON via, where neither A nor B runs
   * - hapra_mafa_2
     - A, B
     - bars at x 8.045 to 9.035 um over the A row up to y 2.840 um and under the B row down to y 0.890 um, in the sum stage as in hapra_mafa_1
   * - hapra_mafa_2
     - CO, S
     - the output strips

In hapra_ama3_1 CON runs along the pt row, over the supply column of the CO inverter (inverter_1, with single rail contacts), which leaves the left end of the channel to the inputs. In hapra_ama1_1 CON runs in Metal1 alone, along the nmos link row from the sum stage's CON gate to the CO inverter's gate at the right end and back along the pt row to its pmos drain, so the channel between holds only the input rows. The Via1 of an access point must also keep its Metal2 0.21 um from the cell's Metal2 straps, so no via stands within 0.31 um of a strap in x, and each block above has room for its vias beside the straps.

Pin access is judged by OpenROAD's pin_access in check/access.tcl, which ``make test`` runs on every built cell. It reads the ihp-sg13g2 platform's tech LEF, make_tracks.tcl and routing layers (Metal2 to Metal5, from its config.mk), and places each cell at the 224 offsets that a row can take against the tracks: 7 x origins of a 0.48 um site against the 0.42 um Metal2 tracks, 8 phases of a 3.78 um row against the 0.48 um Metal1 tracks, and the orientations R0, MX, MY and R180. Every signal pin is connected to a net. The run reads back the access points of every placed instance and the pattern that OpenROAD chose, and a pin fails when it is missing from that pattern or has fewer than two access points in any placement. Each placement is a copy of the macro under a name of its own, so that every access point read back belongs to one instance. The cells are placed apart, so neighbours in a row are not part of this run. The routed blocks below are where they meet. A warning from OpenROAD's LEF parser fails the run. tests/cases/access_nowire.lef, a passing case with a NOWIREEXTENSIONATPIN statement in its header, fails on LEFPARS-2008 (test access-5.7).

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - fewest access points
     - at placement (orientation, origin offset from the tracks in um)
   * - hapra_mafa_1
     - A
     - 3
     - R0, x 0.180, y 0.420
   * - hapra_mafa_1
     - B
     - 3
     - R0, x 0.300, y 0.000
   * - hapra_mafa_1
     - CI
     - 3
     - R0, x 0.180, y 0.000
   * - hapra_mafa_1
     - CO
     - 2
     - R0, x 0.000, y 0.000
   * - hapra_mafa_1
     - S
     - 3
     - R0, x 0.000, y 0.000
   * - hapra_maji_1
     - A
     - 3
     - R0, x 0.000, y 0.420
   * - hapra_maji_1
     - B
     - 3
     - R0, x 0.000, y 0.000
   * - hapra_maji_1
     - C
     - 3
     - R0, x 0.120, y 0.000
   * - hapra_maji_1
     - Y
     - 3
     - R0, x 0.060, y 0.360
   * - hapra_ama2_1
     - A
     - 3
     - R0, x 0.120, y 0.420
   * - hapra_ama2_1
     - B
     - 3
     - R0, x 0.000, y 0.000
   * - hapra_ama2_1
     - CI
     - 3
     - R0, x 0.000, y 0.000
   * - hapra_ama2_1
     - CO
     - 3
     - R0, x 0.000, y 0.420
   * - hapra_ama2_1
     - S
     - 3
     - R0, x 0.060, y 0.420
   * - hapra_ama4_1
     - A
     - 3
     - R0, x 0.000, y 0.000
   * - hapra_ama4_1
     - B
     - 3
     - R0, x 0.060, y 0.000
   * - hapra_ama4_1
     - CI
     - 3
     - R0, x 0.120, y 0.360
   * - hapra_ama4_1
     - CO
     - 3
     - R0, x 0.120, y 0.000
   * - hapra_ama4_1
     - S
     - 3
     - R0, x 0.060, y 0.420
   * - hapra_ama1_1
     - A
     - 3
     - R0, x 0.000, y 0.000
   * - hapra_ama1_1
     - B
     - 3
     - R0, x 0.180, y 0.000
   * - hapra_ama1_1
     - CI
     - 3
     - R0, x 0.180, y 0.000
   * - hapra_ama1_1
     - CO
     - 3
     - R0, x 0.240, y 0.000
   * - hapra_ama1_1
     - S
     - 3
     - R0, x 0.000, y 0.000
   * - hapra_ama3_1
     - A
     - 3
     - R0, x 0.000, y 0.360
   * - hapra_ama3_1
     - B
     - 3
     - R0, x 0.000, y 0.000
   * - hapra_ama3_1
     - CI
     - 3
     - R0, x 0.000, y 0.360
   * - hapra_ama3_1
     - CO
     - 3
     - R0, x 0.120, y 0.000
   * - hapra_ama3_1
     - S
     - 3
     - R0, x 0.120, y 0.000
   * - hapra_mafa_2
     - A
     - 3
     - R0, x 0.300, y 0.420
   * - hapra_mafa_2
     - B
     - 3
     - R0, x 0.000, y 0.000
   * - hapra_mafa_2
     - CI
     - 3
     - R0, x 0.000, y 0.000
   * - hapra_mafa_2
     - CO
     - 3
     - R0, x 0.000, y 0.000
   * - hapra_mafa_2
     - S
     - 3
     - R0, x 0.120, y 0.000

Every pin was in the chosen pattern in all 224 placements. The figures come from ``make test`` in the CI run of commit 4f98ad9 on 2026-12-19 (896 instances of four cells in 135 s on 8 threads, about 18 core-minutes), and those of hapra_ama1_1 and hapra_ama3_1 from the CI run of commit 7722e57 on 2026-12-20, which judged 1344 instances of the six cells in 176 s on 8 threads (about 23 core-minutes) and printed the same figures for the other four. The first drawings of hapra_ama1_1 and hapra_ama3_1 had their inputs on the three rows alone. OpenROAD stopped with DRT-0073, and in the placements that it judged it found no access point on A of hapra_ama1_1 or on B and CI of hapra_ama3_1. Each input was then given a bar or block of its own. A first drawing of hapra_ama4_1 had A on its 0.16 um row only, with the CON row 0.18 um above it and free space below, and OpenROAD found no access point on A in 168 of the 224 placements. Each input of hapra_ama4_1 was then given Metal1 of its own at least 0.21 um tall. CO of hapra_mafa_1 is at the limit of two. The earlier input rows, in which CI ran 0.18 um from A and B over its whole length, are kept as tests/cases/access_old_ci.lef, and the same run gives CI no access point in any placement. Two hand counts check the run: a pin exactly the size of the via pad, boxed in at 0.18 um, admits one position and OpenROAD reports one access point, and the pin 5 nm taller admits the pad flush with either edge and gives two (tests/cases/access_counts.lef). The kit's sg13g2_inv_1, sg13g2_nand2_1, sg13g2_and2_1, sg13g2_xor2_1, sg13g2_a21o_1 and sg13g2_dfrbpq_1, run once through the same check while the bars were drawn, had at least three access points on every pin. The rows of hapra_mafa_2 come from ``tclsh check/access.tcl build/lef/hapra_mafa_2.lef`` at commit 2a52dab (224 instances in 113 s on 8 threads).

Metal2 blockage
---------------

The platform routes Metal2 vertically, so a horizontal Metal2 strap in a cell closes the vertical tracks it spans to routes that pass over the cell. The blockage of a cell is the share of its width at which a vertical Metal2 wire of minimum width (0.20 um), running the whole cell height, cannot be centred without coming closer than the minimum spacing (0.21 um) to a Metal2 rectangle of the LEF's obstructions or pins. Each rectangle therefore blocks its own x span grown by 0.31 um on both sides, and the grown spans are merged and clipped to the cell, because a wire centred outside the cell is judged against the neighbour. A strap is a group of Metal2 rectangles that overlap or touch.

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - straps
     - Metal2 blockage (%)
   * - hapra_mafa_1
     - 8.160
     - 2
     - 85.9
   * - hapra_maji_1
     - 3.360
     - 2
     - 85.1
   * - hapra_ama2_1
     - 5.280
     - 3
     - 83.1
   * - hapra_ama4_1
     - 5.280
     - 1
     - 25.2
   * - hapra_ama1_1
     - 6.240
     - 1
     - 13.1
   * - hapra_ama3_1
     - 4.800
     - 2
     - 34.2
   * - hapra_mafa_2
     - 12.960
     - 2
     - 77.7

The table was printed by ``make metal2``, which runs check/metal2.tcl on build/lef, in the CI run of commit 7722e57 on 2026-12-20, and ``tclsh check/metal2.tcl views/lef/*.lef`` prints the same figures from the committed LEF. The first four rows were first printed at commit 7032921 and have not changed. Their Metal2 is vertical alone, one strap for each net that the table of the floorplan names, so each strap blocks about 0.8 um of width (its own 0.20 um and 0.31 um on each side). A first drawing of hapra_ama1_1, 14 sites wide in two diffusions, held three straps and 36.6%. The width and spacing are read from the platform's tech LEF, the one that the flow reads. Its Metal2 spacing is a table whose least entry, 0.21 um, holds for every shape narrower than 0.39 um, and every Metal2 rectangle of the six cells is 0.20 um wide or less. The kit's own tech LEF under $PDK_ROOT gives the same figures.

For hapra_mafa_1 the ten Metal2 rectangles of the LEF form two straps. CON spans x 0.525 to 6.130 um, with its three uprights and one tab inside that span, and SN spans x 3.525 to 6.915 um, with its upright and three tabs inside. Grown by 0.31 um, the spans become 0.215 to 6.440 um and 3.215 to 7.225 um, which overlap and merge into 0.215 to 7.225 um. That is 7.010 um of 8.160 um, or 85.9%, and test metal2-3.1 holds the script to this count. The design's estimates (hapra architecture, section Template), about 78% in hapra_mafa_1 and 13% in hapra_ama4_1, are the drawn spans alone: 0.525 to 6.915 um is 6.390 um, or 78.3% of 8.160 um, and the single strap of hapra_ama4_1 spans x 3.215 to 3.925 um, or 13.4% of 5.280 um. The wire's reach adds 0.62 um to every merged span that is not clipped, which nearly doubles the figure of hapra_ama4_1.

The row of hapra_mafa_2 was printed by ``tclsh check/metal2.tcl build/lef/hapra_mafa_2.lef`` at commit 2a52dab. CON spans x 1.545 to 10.210 um and SN x 7.605 to 10.995 um, so the straps close 77.7% of its width, against the aim of vertical and short Metal2. CON takes Metal2 over the carry stage because the CI row carries CI from the CI fingers at the carry's right end to the CI bar at the left end, which leaves no Metal1 row for CON between the CO inverter and the carry's CON columns. The row stands on signoff/pending as cell:hapra_mafa_2:metal2.

Routed blocks
-------------

Every built cell is placed and routed in registered 16-bit ripple-carry adders by OpenROAD-flow-scripts on its ihp-sg13g2 platform, with the platform's tracks, on a 100 by 100 um core (the README, section Blocks). hapra_library uses every cell of the library: 2 hapra_ama4_1, 2 hapra_ama3_1, 2 hapra_ama2_1, 2 hapra_ama1_1 and 4 hapra_mafa_1 in bits 0 to 11, 2 hapra_mafa_2 in bits 12 and 13, and 6 hapra_maji_1 in bits 14 and 15, where each bit is an exact full adder of three inverting majorities and two sg13g2_inv_1. It is the block of signoff's routed check, which found every hapra cell in its GDS as now drawn and passed the kit's DRC and LVS on it (9 of 9 items) in the CI run of commit 79df564. The Icarus bench found the error histogram of its routed netlist equal to the reference in all 382 bins of 10,000 pairs. With this block the six built cells pass every check of ``signoff run`` and route in a real block.

.. list-table::
   :header-rows: 1

   * - block
     - adder cells
     - routing, core-minutes
     - design area (um2)
     - utilisation
     - worst setup slack at 5 ns (ns)
   * - hapra_library
     - 2 hapra_ama4_1, 2 hapra_ama3_1, 2 hapra_ama2_1, 2 hapra_ama1_1, 4 hapra_mafa_1, 2 hapra_mafa_2, 6 hapra_maji_1, 4 sg13g2_inv_1
     - 5.6
     - 4072
     - 43%
     - 2.50
   * - rca16_exact
     - 16 hapra_mafa_1
     - 6.7
     - 4066
     - 43%
     - 2.11
   * - rca16_exact_2
     - 16 hapra_mafa_2
     - 6.2
     - 4373
     - 46%
     - 2.73
   * - rca16_kit
     - 32 sg13g2_xor2_1, 16 sg13g2_and2_1, 16 sg13g2_a21o_1
     - 5.3
     - 4385
     - 46%
     - 2.55
   * - rca16_ama2_k8
     - 8 hapra_ama2_1, 8 hapra_mafa_1
     - 6.1
     - 3972
     - 42%
     - 2.28
   * - rca16_ama4_k8
     - 8 hapra_ama4_1, 8 hapra_mafa_1
     - 5.7
     - 3979
     - 42%
     - 3.30
   * - rca16_ama1_k8
     - 8 hapra_ama1_1, 8 hapra_mafa_1
     - 6.1
     - 4008
     - 42%
     - 2.10
   * - rca16_ama3_k8
     - 8 hapra_ama3_1, 8 hapra_mafa_1
     - 6.2
     - 3981
     - 42%
     - 2.30
   * - rca16_ama2_k4
     - 4 hapra_ama2_1, 12 hapra_mafa_1
     - 6.8
     - 4039
     - 43%
     - 2.22
   * - rca16_ama4_k4
     - 4 hapra_ama4_1, 12 hapra_mafa_1
     - 7.0
     - 4023
     - 43%
     - 2.68
   * - rca16_ama1_k4
     - 4 hapra_ama1_1, 12 hapra_mafa_1
     - 6.6
     - 4030
     - 43%
     - 2.12
   * - rca16_ama3_k4
     - 4 hapra_ama3_1, 12 hapra_mafa_1
     - 7.0
     - 4015
     - 43%
     - 2.21

The row of rca16_exact_2 comes from ``tclsh block/route.tcl rca16_exact_2`` at commit 2a52dab on 2 threads (228 s). The row of hapra_library, with hapra_mafa_2 in it, has the area and slack of that run too, and its routing time is that of ``make test`` in the CI run of commit 79df564 (394 s on 1 thread), which routed it to the same area and slack. rca16_exact_2 is routed by ``make study`` and not in CI. The other rows come from ``make test`` in the CI run of commit 7722e57 on 2026-12-20, when hapra_library held 6 hapra_mafa_1 and no hapra_mafa_2, with signoff's verdict SIGNOFF OPEN (14 checks passed, the goal of hapra_ama2_2, which is not drawn yet, open). Those seven flows ran at once on 2 threads each, 41.8 core-minutes in 343 s. The k = 4 blocks were routed outside CI by block/route.tcl and judged by the flow's own reports and check/cells.tcl alone: rca16_ama2_k4 and rca16_ama4_k4 at commit f487344 on 4 threads each, rca16_ama3_k4 at commit e3ce91f on 4 threads, and rca16_ama1_k4 at commit 68b06a5 on 8 threads. Every block had 0 violations after detailed routing and 0 antenna violations in the flow's logs, and check/cells.tcl found each adder instance of the written netlist in the routed one with its master. The design area and utilisation are the flow's final report and include the 50 flip-flops and the buffers and hold cells that the flow adds. The slack is the flow's, at its typical corner, with the platform's sg13g2_stdcell Liberty (0.1.3) and build/lib/hapra_tt.lib. In rca16_exact the worst path runs from b_reg0 through the carry of all 16 hapra_mafa_1 to s_reg15, so the hapra cells are timed. rca16_ama4_k8 has the most slack because CO = A in approximation 4 cuts the carry chain at bit 7. The carry of approximations 1 and 3 (B | A & CI) still passes CI on when A = 1 and B = 0, so in rca16_ama1_k8 the worst path runs through all 16 bits, as in rca16_exact. The study, not this table, gives the blocks' delay and energy. Metal density was not checked on any routed block, because signoff's routed check leaves it out and the flow adds no metal fill.

Width of hapra_mafa_1
---------------------

hapra_mafa_1 is 17 sites wide against an aim of 16. Its content needs 8.09 um, with 0.105 um from each outer diffusion to the cell edge, so that two hapra cells keep the 0.21 um Activ space when they abut.

The diffusion is broken twice: between the carry stage and the sum stage, and before the S inverter. Both CON gates must lie outside the span of the three input rows, because their contacts would otherwise fall on a row. That holds for the CO inverter at the left edge and for the sum stage's CON gate at the right end of the sum stage, and it costs the second break, 0.51 um. A layout with one break, where the sum stage shares its supply node with the S inverter, was estimated at 7.56 um, inside 16 sites (7.68 um). In that order the sum stage's CON gate lies inside the span of all three rows, so it would need a fourth contact row, for which the channel has no room, or a Metal2 bridge of one input row over it. That layout was not drawn, and the gap to the aim stays on signoff/pending.

Width of hapra_mafa_2
---------------------

hapra_mafa_2 is 27 sites wide (12.96 um) against the aim of 24, and its content needs 12.70 um. It keeps the order of hapra_mafa_1: the CO inverter and the carry stage in one diffusion, a break, the sum stage (sum_1), a break and the S inverter. The pmos fingers set the gate columns: 3 in the CO inverter, 11 in the carry stage (three each of A, B and CI and the generate pair), 7 in the sum stage and 2 in the S inverter, 23 in all, at 0.51 um for a gate with its contacted node and 0.31 um where the node between two gates needs no contact. One diffusion for all of them would need 11.64 um, past 24 sites too, and in every order that shares a node with the sum stage its CON gate lies inside the span of the three input rows, as explained for hapra_mafa_1 below. Two fingers for the CI devices alone (22 columns) would fit 24 sites in one diffusion but not with the breaks, and the probe of section Ripple speed put that sizing at 0.81 and 0.89 at tt, too close to 0.9 for the longer wiring of a drawn cell. The row stands on signoff/pending as cell:hapra_mafa_2:width.

Widths of the approximate cells
-------------------------------

hapra_ama3_1 is 10 sites wide (4.80 um), which meets the aim of 10 sites or fewer. It is the CO inverter, the carry stage of approximation 1 on the inverter's supply node, one diffusion break and the two S inverters on a shared supply node, and its content needs 4.59 um. Its SN could be joined in Metal1 if the first S inverter stood in a diffusion of its own, which costs a second break and 11 sites, so the Metal2 strap stays.

hapra_ama1_1 is 13 sites wide (6.24 um) against the aim of 10, and its content needs 6.12 um. Its 20 transistors stand in one diffusion of 11 gate columns (adder1_1): the S inverter, the sum stage, the carry stage and the CO inverter. The sum stage's lone CI nmos breaks the pdiff and the carry stage's lone B pmos breaks the ndiff, so these two columns take the place of a diffusion break, and every node between them is contacted. ``python3 doc/probes/ama1_orders.py`` lists every ordering of the 20 devices in one diffusion in which each gate column holds an nmos and a pmos of the same input, apart from one lone CI nmos and one lone B pmos. It prints 8 orderings, mirror images counted once, all 5.91 um long, and with ``--break``, which also allows one diffusion break, the shortest of the others are 6.22 um. Twelve sites would need 5.55 um. Orderings with more lone gates were not searched, and the gap to the aim stays on signoff/pending. A first drawing in two diffusions, the carry stage on the CO inverter's supply node and the sum stage with the S inverter after a break, was 14 sites wide. The cell is 4 sites under hapra_mafa_1.

hapra_ama2_1 and hapra_ama4_1 are 11 sites wide each (5.28 um), and their content needs 5.10 um with the same 0.105 um to each edge. hapra_ama2_1 is the CO inverter, the majority stage on the inverter's supply node, one diffusion break and the two S inverters on a shared supply node. hapra_ama4_1 is the CO inverter, one break and sum4_1, in which the inverter of A shares its supply node with the sum stage and the S inverter shares the other end. Ten sites (4.80 um) would need 0.30 um less in either cell, and no such layout was tried.
