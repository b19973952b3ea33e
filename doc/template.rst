CML slice template
==================

Every CML cell is a LEF block (CLASS BLOCK) drawn on one slice template by
``layout/slice.tcl``, so that cells abut side by side into arrays. The numbers
below were fixed by the first layout, ``cml_buf`` in its three versions, which
is clean in the kit's DRC and LVS in ``signoff run signoff/cml_central.toml``
(2026-12-22). They change only through a new design review.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Item
     - Value
     - Reason
   * - Horizontal pitch
     - 0.48 um
     - The kit's CoreSite width and the vertical routing pitch, so every cell
       edge and every strap lies on the router's grid. Each width is rounded
       up to a whole number of pitches.
   * - Height
     - 18.90 um
     - Five kit rows of 3.78 um, so a slice array lines up with standard-cell
       rows. It holds an npn13G2 (7.11 um outline), its load resistor above it
       and the tail resistor below it, with 0.40 um between device outlines.
   * - VCC and VEE rails
     - 1.80 um
     - Metal1 with Metal2 over it, joined by one Via1 region along the
       whole length, inside the cell at the top (VCC) and bottom (VEE) edge.
       Both metals run to both side edges, so abutted cells share one rail.
   * - Substrate tie
     - under VEE
     - pSD with contacts under the VEE rail over the full width, less 0.30 um
       at each side, so every cell ties its own substrate to VEE.
   * - Supply straps
     - one VCC and one VEE strap a cell, Metal4, 1.44 um wide
     - Design review DR-3: a 1.80 um rail carries only a few mA before Metal1
       reaches 1 mA/um, while a row of h cells draws tens of mA. Each cell
       therefore brings its own vertical VCC and VEE strap, landed on its rail
       through a Via2 and Via3 stack. The width follows the strap rule below.
       The straps sit on the pitch grid beside the cell's middle, 1.92 um
       apart at least. A cell of several slices that needs more places one
       pair beside the middle of each slice. Their pitch in a row follows the
       rail study, which is not built yet (pending row ``lutrim:study:rail``).
   * - VBIAS track
     - Metal3, 0.50 um, centre 2.52 um
     - Off the VEE rail, across the full width, so that every slice passes
       the bias line on whether it uses it or not. ``cml_buf`` does not.
   * - VDD track
     - Metal3, 0.50 um, centre 16.38 um
     - The CMOS supply, off the VCC rail, across the full width, for the
       cells that hand a signal to the TSPC side.
   * - Signal pins
     - Metal2, inside the rails' gap
     - Inputs rise from just above the VEE rail, and outputs hang from the
       load resistors below the VCC rail. Each differential pair lies side by
       side. Pins are labelled on metal in the top cell.
   * - Devices
     - KLayout PCells of SG13_dev
     - ``layout/devices.py`` writes each device that a cell needs, and Magic
       reads it with ``gds readonly true``, so the layers the kit's DRC
       deck expects (the npn13G2 name and terminal texts, EXTBlock of rppd)
       stay as the PCell drew them.
   * - Abutment
     - side by side, no flip
     - ``cml_buf_array`` places ``cml_buf_l``, ``cml_buf_m``, ``cml_buf_m`` and
       ``cml_buf_h`` edge to edge (73.44 um wide), so every pair of the three
       widths meets once. ``cml_and2_array`` places ``cml_buf_m``,
       ``cml_and2_l``, ``cml_and2_m``, ``cml_and2_h`` and ``cml_buf_m``
       (197.76 um), so each edge of the two-level cells meets a one-level cell
       or another two-level cell. Both are clean in the kit's DRC and LVS, and
       both are drawn by ``slice::array`` from their parts' views. Cells are
       never flipped, because the HBTs keep one orientation.
   * - Resistors
     - rppd, and rsil in two-level tails, all vertical
     - Loads and tails run parallel to each other and the HBTs have one
       orientation, so matched pairs see the same gradients. A two-level tail
       is an rppd in series with a chain of equal rsil segments (design review
       R3-7), each segment no longer than fits between the rails, joined at
       alternate ends on Metal1 and Metal2.

Strap rule
----------

Each cell's VCC and VEE straps are as wide as its largest supply current over
the whole sweep needs at the process specification's density (Metal2 to
Metal5 2 mA/um, TopMetal1 15 mA/um), because every strap carries its own
cell's current to the rails (design review R3-8). The largest current is taken
over the 27 points of temperature and supply at every corner, not at the
corners alone. A cell that needs more gets a wider or a second Metal4 strap, or
TopMetal1, and its via stacks are sized the same way.

A 1.44 um Metal4 strap carries 2.88 mA. ``cml_buf`` and ``cml_and2`` draw
their whole supply current through the tail, and the largest tail current of
each version over the sweep, from the table that ``lutrim table`` writes
(``cml_buf_l`` and ``cml_buf_m`` from the run of 2026-12-22 at commit feb09a3,
``cml_buf_h`` from the local run of e7ab42e, ``cml_and2`` from the run of
2026-12-23 on the tree of commit 22cc1dd, ``doc/cells.rst``), is:

.. list-table::
   :header-rows: 1

   * - Cell
     - Largest current
     - At
     - Share of one strap
   * - cml_buf_l
     - 0.385 mA
     - fh, 125 C, 2.625 V
     - 13 %
   * - cml_buf_m
     - 0.990 mA
     - fh, 125 C, 2.625 V
     - 34 %
   * - cml_buf_h
     - 2.470 mA
     - fh, 125 C, 2.625 V
     - 86 %
   * - cml_and2_l
     - 0.398 mA
     - fh, -40 C, 2.625 V
     - 14 %
   * - cml_and2_m
     - 1.055 mA
     - fh, -40 C, 2.625 V
     - 37 %
   * - cml_and2_h
     - 2.650 mA
     - fh, -40 C, 2.625 V
     - 92 %

Every ``cml_buf`` and ``cml_and2`` version meets the rule with one strap of
each supply. The compensated two-level tail carries at most 1.33 times its tt
current over the sweep, against 1.49 times for a plain rppd tail, which keeps
``cml_and2_h`` under one strap. ``cml_latch_h`` has the same tree and tail as
``cml_and2_h`` and near the same current, so it also has one strap of each
supply. ``cml_div2_h`` draws two such trees and two clock followers, at most
7.458 mA over the sweep (fh, -40 C, 2.625 V, in the run named in
``doc/cells.rst``), so ``cml_div2`` places one VCC and one VEE strap over each
of its three slices (follower, master and slave), 8.64 mA for each supply.
``cml_div2_chain`` places ``cml_buf_m``, ``cml_div2_m`` and ``cml_div2_m``
edge to edge, so that the divider's seams with a one-level cell and with
itself pass DRC and LVS.

Supply-network budget
---------------------

Rails, straps and any supply filter may lose at most 5 mV of VCC minus VEE
at ss, -40 C and 2.375 V, the point where the two-level swing sits closest to
its 200 mV limit (design review R3-2). The one-level ``cml_buf`` has more
room there (251.6 mV at its least), so the budget is set by the two-level
cells. ``cml_and2`` with its compensated tail reaches 227.8 mV there, 27.8 mV
above the limit. The rail study, which is not built yet, measures the drop against it.
