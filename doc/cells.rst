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

The figures come from one run at commit e5f4e02 on 2026-12-19. The sites are those printed by ``make layout`` and equal the LEF SIZE in views/lef (8.16 and 3.36 um). The transistor counts are the sg13_lv_nmos and sg13_lv_pmos lines of build/extracted/CELL.spice, written by ``signoff extract signoff/hapra.toml`` from the GDS. Both counts agree with the topology table, and with the papers where they give a count. The full adder of kit gates, the baseline, takes 28 sites.

Device sizes
------------

The kit's drive-1 inverter has W = 0.74 um (n) and 1.12 um (p). hapra uses 0.70 and 1.00 um throughout, the output inverters included. Rules pSD.i and pSD.j keep every gate 0.30 um from the kit's pSD bands, which leaves 2.82 um between them for the two diffusions and the channel. The channel needs 1.12 um for three rows of gate contacts with Metal1 between them, so the diffusions share 1.70 um.

Floorplan
---------

Each cell is assembled by gen/cell.tcl from leaf stacks (cells/leaf), placed by the recipe in cells/floorplan.tcl. The leaves are the output inverter (inv_1), the mirror carry stage (carry_1), the mirror sum stage (sum_1) and the inverting majority alone (majority_1). Every gate is one poly column across both diffusions, so each nmos lies under the pmos with the same input.

The inputs run in Metal1 along three rows in the channel between the diffusions: B on the lowest row, CI (C in hapra_maji_1) on the middle one and A on the upper one. A gate contacts its input where the row passes it. A and B gates may stand at the uncontacted pitch of 0.31 um, because their rows are far enough apart for both contact pads. The middle gate of a three-high series stack has no room for its pad at that pitch, so its two neighbours jog 0.14 and 0.03 um aside in the channel.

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
   * - hapra_maji_1
     - n1, p1
     - between the two ends of the carry stage, over each diffusion

Every signal pin covers at least one crossing of the block's 0.48 um by 0.42 um tracks, some through a short Metal1 tab. check/pins.tcl confirms this on the LEF in ``make test``.

The pSD bands are given to Magic as the cell property MASKHINTS_PSD, in microns. Magic 8.3.629 applies them when gen/cell.tcl writes the GDS, but saves the property empty in build/mag, so a GDS written later from a reloaded .mag lacks the bands. The GDS must therefore come from gen/cell.tcl.

Width of hapra_mafa_1
---------------------

hapra_mafa_1 is 17 sites wide against an aim of 16. Its content needs 8.09 um, with 0.105 um from each outer diffusion to the cell edge, so that two hapra cells keep the 0.21 um Activ space when they abut.

The diffusion is broken twice: between the carry stage and the sum stage, and before the S inverter. Both CON gates must lie outside the span of the three input rows, because their contacts would otherwise fall on a row. That holds for the CO inverter at the left edge and for the sum stage's CON gate at the right end of the sum stage, and it costs the second break, 0.51 um. A layout with one break, where the sum stage shares its supply node with the S inverter, was estimated at 7.56 um, inside 16 sites (7.68 um). In that order the sum stage's CON gate lies inside the span of all three rows, so it would need a fourth contact row, for which the channel has no room, or a Metal2 bridge of one input row over it. That layout was not drawn, and the gap to the aim stays on signoff/pending.
