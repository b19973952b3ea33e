tspc_dff_1 against the kit's sg13g2_dfrbp_1
===========================================

``tspc_dff_1`` is a rising-edge D flip-flop in true single-phase clock logic with
16 transistors. CLK passes through two inverters (``ckb``, ``ck``) to three
clocked stages whose inner nodes float in part of each clock phase, so the stored
value is held as charge and leaks away when the clock stops. A weak pMOS keeps
one of these nodes (``Y``) high, and an inverter drives Q.

The kit's ``sg13g2_dfrbp_1`` is a static master-slave flip-flop with 34
transistors. CLK also passes through two inverters (``clkneg``, ``clkpos``),
which drive transmission gates into a master and a slave latch. Each latch closes
its own feedback loop in the phase in which it holds, so every node is driven at
all times and the cell keeps its value with the clock stopped. RESET_B (active
low) clears both latches, and Q and Q_N are driven by separate inverters. Reset
and Q_N have no counterpart in ``tspc_dff_1``, and they account for part of the
difference in area.

Testbench
---------

Both cells are simulated on the netlists that ``signoff extract`` writes from
their layouts, by the decks of ``bin/lutrim char``. The sources, the slew and load
grids, the thresholds and the searches are those of the ``tspc_dff_1`` Liberty,
described in the Characterisation part of the ``tspc_dff_1`` section of the cell
datasheets. The kit cell is connected as follows.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Connection in the testbench
   * - CLK
     - input
     - clock source, as for ``tspc_dff_1``
   * - D
     - input
     - data source, as for ``tspc_dff_1``
   * - RESET_B
     - input
     - the VDD node, so reset is never asserted and its gate current is part of the supply current
   * - Q
     - output
     - the load capacitor, as for ``tspc_dff_1``
   * - Q_N
     - output
     - left open
   * - VDD, VSS
     - supply
     - 1.2 V at tt, 1.08 V at ss, and ground

A nodeset on Q alone does not steer the operating point of a latch, so the kit
cell's deck also sets its slave node (``net5``, the kit schematic's name, which
follows Q) to the stored value. Without it the operating point left Q high at the
start of the delay runs, and the measures caught the edge that clears it. The
delay measures now also count Q only from their own clock edge. The Liberty,
Verilog model and datasheet rows of ``tspc_dff_1`` from the run below are
identical to the committed ones.

The columns are those of the ``tspc_dff_1`` datasheet, computed by the same code.
FO1 is the slower clock-to-Q edge at a clock slew of 96.6 ps with the D pin of
another cell of the same type as load (2.6 fF for ``tspc_dff_1``, 2.0 fF for
``sg13g2_dfrbp_1``), and the next column the same at 23.4 fF. Setup and hold are
the larger of the two D edges at the fastest slews (18.6 ps), and the pulse widths
the least high and low phase of CLK at its fastest slew, each the larger of the two
D values. Toggle is the
energy of one clock period in which Q changes and idle that of a period in which
it does not, both at 1 fF. Leakage is the least and greatest supply power at the
DC operating points of the eight states of CLK, D and the stored value. fmin is
the lowest clock frequency at which ``tspc_dff_1`` still holds both stored values
for both D levels.

Figures
-------

The rows come from ``make kit`` on 2026-12-23, which ran ``bin/lutrim char all``
at 06:27 UTC and ``bin/lutrim char sg13g2_dfrbp_1`` at 06:28 UTC, both at commit
05e9cd4 with no uncommitted change to ``bin`` or ``lutrim``, between them
``signoff extract signoff/tspc.toml sg13g2_dfrbp_1``, and then ``bin/lutrim
compare``, with fmin from the ``tspc_fmin`` log of the ``signoff run
signoff/tspc.toml`` written at 04:36 UTC (ff, 1.32 V, 125 C). ngspice 45 ran one
thread for each session, five sessions a corner. The target writes every figure of
the table to ``runs/tspc_vs_kit.csv``, which names these runs, and the table below
is ``build/char/compare.rst`` of the same run. Against the report before it (commit
b2d110e and f9b69de), only the energies moved, by at most 0.08 %, because the delay
runs now give Q longer to settle; the pulse widths are new.

The kit cell is characterised only by ``make kit``. ``make test`` characterises
``tspc_dff_1`` alone, and ``bin/lutrim kitcheck`` fails CI when a ``tspc_dff_1``
row of ``runs/tspc_vs_kit.csv`` differs from that run by more than 1 %, or a time
by more than 1 % and 0.5 ps.

============== ====== ======== ====== ========== ======== ======= ============= ============ ========= ======= =========== =========== ==========
cell           corner area um2 FO1 ps 23.4 fF ps setup ps hold ps pulse high ps pulse low ps toggle fJ idle fJ leak min nW leak max nW fmin 125 C
============== ====== ======== ====== ========== ======== ======= ============= ============ ========= ======= =========== =========== ==========
tspc_dff_1     tt     27.22    208    261        -10      98      78            72           29.0      22.0    0.23        6.32        1.72 MHz
sg13g2_dfrbp_1 tt     52.62    197    259        119      -84     101           136          38.9      21.4    0.46        0.59        static
tspc_dff_1     ss     27.22    310    399        -15      153     129           117          23.2      17.7    1.20        1.80        1.72 MHz
sg13g2_dfrbp_1 ss     52.62    296    390        194      -137    160           217          31.6      17.3    2.26        3.14        static
============== ====== ======== ====== ========== ======== ======= ============= ============ ========= ======= =========== =========== ==========

The second simulation at tt (a free-running clock) agreed with the kit cell's
tables within 1.7 %, as it did for ``tspc_dff_1`` within 1.1 %.

Reading the figures
-------------------

``tspc_dff_1`` takes 52 % of the kit cell's area, with less than half its
transistors and without reset or Q_N.

At the standard load both cells are equally fast, 261 against 259 ps at tt and
399 against 390 ps at ss. At FO1 the kit cell is 11 ps faster at tt, of which
its lighter D pin (2.0 fF against 2.6 fF) accounts for about 2 ps. The sampling
windows lie on opposite sides of the clock edge. At tt ``tspc_dff_1`` needs D
stable from 10 ps to 98 ps after the edge, and the kit cell from 119 ps to 84 ps
before it. The window, setup plus hold, is 88 ps wide for ``tspc_dff_1`` and 35 ps
for the kit cell. The hold of ``tspc_dff_1`` is shorter than its fastest
clock-to-Q (154 ps at 1 fF and the fastest slew, 249 ps against a hold of 153 ps
at ss), so a chain of ``tspc_dff_1`` with no logic between them meets hold
without clock skew.

``tspc_dff_1`` needs 25 % less energy per clock period in which Q changes (29.0
against 38.9 fJ at tt). In a period in which Q does not change both draw about the
same (22.0 and 21.4 fJ), because in both the clock inverters and the clocked
stages switch on every edge.

At ss (125 C) ``tspc_dff_1`` leaks less than the kit cell in
every state (1.20 to 1.80 nW against 2.26 to 3.14 nW). At tt its greatest
figure, 6.32 nW with the clock low, is the operating point that a clock stopped
low leaves it at once the stored value is lost (that point does not depend on the
stored value), and not the supply current while it holds data.

Both phases of the clock may be shorter for ``tspc_dff_1``: 78 and 72 ps at tt
against 101 and 136 ps, and 129 and 117 ps at ss against 160 and 217 ps. The kit's
own Liberty gives its cell 111.8 and 131.1 ps at tt and 175.9 and 214.4 ps at ss
at the same slew, so the search of ``lutrim char`` on the extracted kit cell lies
9.4 % and 9.0 % below the kit's high phase and 3.7 % and 1.2 % above its low phase.
Its criterion (Q within 10 % of VDD of the new value 1 ns after the pulse) is not
the kit's, which is not published, and the kit's tables come from its own netlists.

The price of the dynamic stages is a lowest clock frequency. At ff, 1.32 V and
125 C, the leakiest point, ``tspc_dff_1`` loses its stored value below 1.72 MHz,
so a clock stopped for longer than about half such a period (0.3 us) loses it.
The kit cell holds data at any clock frequency and with the clock stopped. A
design that gates or stops its clock must either use the kit cell there or write
the state again after the clock restarts.

Not compared
------------

- Reset and Q_N. ``tspc_dff_1`` has neither, so the kit cell's clear timing,
  recovery and removal and the timing of Q_N were not simulated. Q_N was left
  unloaded.
- Minimum pulse width and the highest clock frequency. ``lutrim char`` measures
  neither for any cell.
- The kit cell's behaviour with the clock stopped. It follows from the static
  latches and was not simulated, because signoff's ``tspc_fmin`` bench
  instantiates only ``tspc_dff_1``.
- The fh corner outside fmin, and mismatch. Both cells were characterised at tt
  and ss only, without samples.
- The kit cell's own Liberty. It uses the same thresholds (50 %, 20 to 80 %) and
  grids, and its setup at the fastest slews, 115 ps at tt, lies within 5 ps of
  the table's 119 ps. Its clock-to-Q at 23.4 fF is 287 ps at tt, 11 % above this
  testbench's 259 ps, and its hold is about 50 ps less negative. Its input
  waveform and hold criterion are not stated in the kit, so these differences
  were not pursued, and the table compares both cells on lutrim's own testbench
  only.
- Leakage in every held state. The operating point is the only leakage method
  of the testbench. For ``tspc_dff_1`` it does not depend on the stored value at
  all. For the kit cell at tt the state with the clock high, D low and Q low
  settles with Q high, so that state's figure belongs to Q high. The kit's own
  typical Liberty gives 518 to 652 pW with RESET_B high, against 0.46 to 0.59 nW
  here.

tspc_div2_1 against the kit's flip-flop as a divider
====================================================

``tspc_div2_1`` is the three clocked stages of ``tspc_dff_1`` with QB fed back as
the data of the first stage, so Q divides CLK by two on its rising edges. It has
12 transistors. CLK drives the stages directly, without a buffer, and a weak pMOS
keeps Y high while QB is low. The kit divider (``kit_divider``, a subcircuit of
benches/kit_divider.sp) is one ``sg13g2_dfrbp_1`` with Q_N connected to D and
RESET_B tied to VDD, and no other device.

Divider testbench
-----------------

Both dividers run in the ``tspc_toggle`` bench of signoff/tspc.toml, described in
its deck's title lines: CLK comes through the kit's ``sg13g2_inv_1``, Q drives
5 fF, toggle_ghz is the highest clock frequency of a bisection from 2 to 14 GHz at
which Q divides by two, and energy_fj is the energy drawn from the cell's own
supply in one input period at 1 GHz. ``tspc_div2_1`` is simulated by ``signoff
sim`` on signoff's extracted netlist. ``bin/lutrim kitdivider`` takes signoff's
deck of the same run at each corner, checks that its body is the committed
template, and replaces the cell of both instances (``xdut`` for the toggle and
energy runs, ``xhold`` for the lowest-frequency runs) with ``kit_divider``, on the
netlist that ``signoff extract`` writes from the kit's layout. The header, the
extracted driver, the sources and the control lines are therefore those of the
``tspc_div2_1`` run.

.. list-table::
   :header-rows: 1

   * - Pin of ``sg13g2_dfrbp_1``
     - Connection in the testbench
   * - CLK
     - the output of the driving ``sg13g2_inv_1``, as CLK of ``tspc_div2_1``
   * - D
     - Q_N of the same cell
   * - RESET_B
     - the cell's own supply, so reset is never asserted and its gate current is part of energy_fj
   * - Q
     - the 5 fF load, as Q of ``tspc_div2_1``
   * - Q_N
     - D only
   * - VDD, VSS
     - the cell's own supply (1.2 V at tt, 1.08 V at ss) and ground

Divider figures
---------------

The rows come from ``signoff sim signoff/tspc.toml tspc_toggle --corner tt,ss``
at 19:56 UTC on 2026-12-23 for ``tspc_div2_1`` and from ``bin/lutrim kitdivider``
on those decks at 20:42 UTC at commit 0b685bd for the kit divider, written into
``runs/tspc_vs_kit.csv`` by ``bin/lutrim compare``. The areas are the cells' LEF
sizes.

============ ======== ============= ============= ============ ============
cell         area um2 toggle tt GHz toggle ss GHz energy tt fJ energy ss fJ
============ ======== ============= ============= ============ ============
tspc_div2_1  23.59    5.59          3.59          20.5         16.3
kit_divider  52.62    3.27          below 2.00    60.8         48.6
============ ======== ============= ============= ============ ============

At ss the kit divider did not divide by two at 2 GHz, the lowest frequency of the
deck's search, so the deck gives no toggle frequency for it and the report holds
the bound (``toggle_below_ghz``). It did not divide at 3 GHz either, the design
input frequency at ss, where ``tspc_div2_1`` does.

``bin/lutrim kitcheck`` fails CI when a ``tspc_div2_1`` row of
``runs/tspc_vs_kit.csv`` differs by more than 1 % from the ``tspc_toggle`` logs at
tt and ss of the CI run or from the area of its built LEF.

Reading the divider figures
---------------------------

``tspc_div2_1`` toggles 1.7 times as fast at tt, takes 45 % of the area and a third
of the energy per input period. The kit cell's loop passes two clock inverters,
a transmission gate into each latch and the Q_N inverter, while ``tspc_div2_1``
has three clocked stages and no clock buffer. Note that energy_fj leaves out the
driving inverter, which charges the clocked gates of ``tspc_div2_1`` from its own
supply, while the kit cell's clock inverters draw from the cell's supply, so part
of the difference in energy is clock energy that the bench counts for the kit
cell only.

The price of ``tspc_div2_1`` is a static current with CLK stopped high. Its node X
then floats low and drifts up, which turns on the pull-down of Y against the
keeper. The Liberty's characterisation gives 51.3 uW at tt in that state and 129 nW
in its least state, against 0.46 to 0.59 nW for the kit cell in every state (table
above). A clock that may stop high must not drive ``tspc_div2_1``.
