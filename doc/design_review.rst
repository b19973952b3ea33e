Design review
=============

Two design reviews of the plan came before the first layout. The first
(DR rows) looked at ordinary operation, limits and mode changes, and budgets,
by reading, hand calculation and small schematic-level decks on the kit's
models. The second (R2 rows) came from reading the plan and the
specification alone, with nothing simulated. A third review (R3 rows) read the
plan against the first measured cells, ``cml_buf`` in three versions, and
their run costs, and a fourth (R4 rows) ran the landed TSPC library and routed
counter. Each row names the failing case,
its severity, the fix taken into the plan and the check or run that covers it.
A row whose check is not built yet names the part that adds it and stands in
``signoff/pending``.

Severity is high where the requirement could not be met as planned, and
medium where it would be met only by luck or by a later redesign.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The routed TSPC block held the prescaler macro, so it could not pass
       before the core CML cells existed, and ``cml_core`` never ran.
     - high
     - The routed block of ``signoff/tspc.toml`` is the counter alone, with
       the prescaler output and MC as ports. The demonstrator has its own
       configuration, ``signoff/demo.toml``.
     - Built. ``signoff/tspc.toml``'s routed check passes on the counter of
       ``flow/counter``, with ``tspc_dff_1`` and kit cells and no CML cell.
       Its item for ``tspc_div2_1`` stands in ``signoff/pending`` until that
       cell is drawn.
   * - DR-2
     - Supply ripple of a resistor-tail chain was 11 % at 5 GHz and 18.5 %
       for one divider at 10 GHz, above the 10 % limit. A two-level resistor
       tail dips by about 16 % at each clock crossing.
     - high
     - Active tails in the clocked cells, bleed current on upper emitter
       nodes, decoupling behind a drawn supply resistor, a 5 GHz design input
       frequency, and ripple as a column of the sizing results.
     - ``chain_supply_ripple`` on the extracted chain of ``cml_buf_m`` and two
       ``cml_div2_m`` (``benches/ripple.sp``). It misses, and stands in
       ``signoff/pending`` with its figure and the levers measured on the
       extracted cells (``doc/cells.rst``, Supply ripple).
   * - DR-3
     - A 1.80 um rail of Metal1 and Metal2 carries about 4 mA before Metal1
       reaches 1 mA/um, while a row of eight h cells draws 16 to 32 mA.
     - high
     - Vertical VCC and VEE straps on an upper metal in the slice template,
       at a pitch set by the rail study, with current density reported for
       every rail, strap and via segment.
     - One VCC and one VEE strap on Metal4, 1.44 um wide, in every slice
       (``doc/template.rst``), in the ``cml_buf`` layouts that pass DRC and
       LVS. The rail study and its current-density row are pending.
   * - DR-4
     - Magic's resistance extraction fails on cells without MOS, so a
       capacitance-only rail extraction shows no drop at all. An 8 um rail
       inside the slice leaves no room for an HBT.
     - medium
     - Cell netlists with capacitance only, joined by a rail resistor ladder
       computed from the drawn geometry and sheet resistance, compared with a
       hand calculation. Wider rails grow outward.
     - Pending: the rail study.
   * - DR-5
     - With a resistor tail the swing follows VCC - 2 VBE, so ``cml_and2_m``
       spans 209 to 406 mV over temperature and supply, and the planned tt
       and ss corners hide it.
     - high
     - A third CML corner fh (ff, bcs, 2.625 V, 125 C), every swing row swept
       over -40, 25, 125 C and 2.375, 2.5, 2.625 V, nominal swing 285 mV,
       no emitter above 1 mA.
     - ``cml_buf_l_swing``, ``cml_buf_m_swing``, ``cml_buf_h_swing`` at tt,
       ss and fh with the sweep: 251 to 328 mV in ``signoff run`` of
       2026-12-22 (``doc/cells.rst``); the largest emitter current is
       0.988 mA. ``cml_and2_l_swing``, ``_m_swing`` and ``_h_swing`` with the
       same sweep: 227.8 to 350.1 mV in the ``signoff run`` of 2026-12-23 on
       the tree of commit 22cc1dd, with their lower input through a follower;
       the largest ``cml_and2`` emitter current is 0.663 mA. The rows of the
       clocked cells are pending with those cells (issue 6).
   * - DR-6
     - An active tail at 0.24 V degeneration reached VCE 1.606 V on the bcs
       model at 125 C and 2.625 V.
     - high
     - No active tail in one-level cells, a stated degeneration window held
       by ``cml_bias``, Nx of 2 or more in h active tails, and every
       active-tail variant under the breakdown sweep at fh.
     - ``hbt_vce_max`` with the sweep covers ``cml_buf`` and ``cml_and2``,
       which have no active tail: at most 1.054 V in ``cml_buf`` in ``signoff
       run`` of 2026-12-22, and at most 1.354 V in ``cml_and2`` (Q4, fh,
       -40 C, 2.625 V) in the run of 2026-12-23 on the tree of commit
       22cc1dd, whose bench also holds each input state. The clocked cells join the
       same row through the bench's second deck (``benches/soa_clocked.sp``).
       The active-tail variants are pending with ``cml_bias``.
   * - DR-7
     - A Pareto check of front membership and order passes a loop that picks
       the largest delay, because that point is also on the front.
     - high
     - A second implementation applies the sizing rule to its own front, and
       the pick must not change with row order. The four-point case is a test.
     - Pending: the sizing loop and its maximum-delay fault.
   * - DR-8
     - Parallel sizing workers that extract the same cell name overwrite one
       another's netlist.
     - medium
     - A unique cell name and run folder for every point, a check that the
       netlist holds the point's sizes, and failed points kept off the front.
     - Pending: the sizing loop.
   * - DR-9
     - The tail study ran on ``cml_buf_m``, the least sensitive cell
       (0.18 V/V), while every clocked cell is two-level (0.34 V/V).
     - medium
     - The tail study runs ``cml_buf_m`` and ``cml_div2_m``, the latter with
       resistor and active tails.
     - Pending: the tail study (``lutrim:study:tail``). ``cml_div2_m`` with its
       resistor tail exists.
   * - DR-10
     - A signoff corner has one vdd, so the CMOS side of ``cml2cmos`` would
       run at 2.5 V and pass, and a 1.2 V high would read as 0.
     - medium
     - CML corners carry ``vdd_cmos``, cells with VDD take
       ``bias = {VDD = "vdd_cmos"}``, and CMOS pins of CML cells state their
       levels in terms of ``vdd_cmos``.
     - The corners and the library bias in ``signoff/cml_central.toml``.
       The logic of ``cml2cmos`` and ``cml_div23`` is pending with the core
       cells.

Second review
-------------

Every case below concerns a part that is not built yet. Each was checked by
arithmetic against the plan and held; none was simulated here. The rule each
adds is written into the pending row of the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Row
     - Failing case
     - Rule added
     - State
   * - R2-1
     - Swing benches set an L2 input from the corner's fixed vbe, a 125 C
       value at ss, while the row also runs at -40 C. At 2.375 V and -40 C
       the bench leaves 0.665 V across a two-level tail where a real follower
       leaves 0.535 V, so the row reads 243 mV where the cell gives 195 mV.
     - The swing and breakdown benches drive every L2 input from a real
       follower simulated at the same models, temperature and VCC. The
       parameter vbe is used only at the corner's own temperature.
     - Built for ``cml_and2``: its swing, VCE, timing and duality benches
       drive B through an emitter follower (npn13G2, Nx 1, rppd pull-down) at
       the run's own models, temperature and VCC. vbe sets an L2 level only
       at the corners' own temperatures: the held B pair of the load gate in
       the timing and fmax benches, the upper ring, and signoff's logic
       levels. Pending with
       ``cml_latch`` and ``cml_div2`` (issue 6) and the core cells. The
       ``cml_buf`` benches take their inputs from an identical buffer at the
       same models, temperature and VCC; there vbe feeds only the VBIAS
       track, which ``cml_buf`` does not use.
   * - R2-2
     - ``cml2cmos`` shifts its input two VBE down, so at -40 C and 2.375 V
       its gate sees a high of about 0.535 V, near the cold NMOS threshold.
       VCC and VDD never run at opposite limits.
     - Core rows for the ``cml2cmos`` output levels and the ``cml_div23``
       ratio at both MC levels, at -40, 25 and 125 C, with the VCC and VDD
       limits combined independently.
     - Not built yet. Pending with the core cells.
   * - R2-3
     - No MC setup and hold is stated against a named Q edge of
       ``cml_div23``, so an MC edge that arrives 10 ps late loses one
       divide-by-3 cycle and gives N = 2P + S - 1, seen only in the
       demonstrator, where no row counts N.
     - MC setup and hold stated against a named Q edge, the counter's MC port
       constrained to them, and demonstrator rows that count every N of the
       range at 5 GHz tt and 3 GHz ss.
     - Not built yet. Pending with the demonstrator.
   * - R2-4
     - The nine active-tail cells have only the VCE row, which a saturated
       tail passes, so a cold, low-VCC tail can drop the swing below 200 mV
       unseen.
     - A 200 to 400 mV swing row with the full sweep for each of the nine
       active-tail cells, fed by an extracted ``cml_bias`` that carries its
       stated largest number of tails.
     - Not built yet. Pending with the active-tail variants (issue 6) and
       ``cml_div23``.
   * - R2-5
     - The lowest TSPC clock frequency is published at 125 C on the ss
       corner, which leaks least. A fast part at 1.32 V and 125 C loses its
       data at a clock several times faster.
     - An ff, 1.32 V, 125 C corner for the TSPC cells, and the lowest clock
       frequency taken there for both stored values and both D levels.
     - Built. signoff/tspc.toml has the fh corner of its limits (ff, 1.32 V,
       125 C), and benches/tspc_fmin.sp finds the lowest clock frequency of
       ``tspc_dff_1`` there by bisection on the clock period, for both D
       levels. ``lutrim hand`` compares it with the hold time of the
       floating node with the clock stopped.
   * - R2-6
     - No row bounds the 1.32 V limit on lv MOS devices. A ``cml2cmos`` gate
       driven from one follower sees 1.865 V at 2.625 V and 125 C on bcs,
       and every check passes.
     - A core row for the largest voltage across any terminal pair of any lv
       MOS, at most 1.32 V, over the temperature and VCC sweep and both VDD
       limits.
     - Not built yet. Pending with the core cells. No cell built so far
       holds a MOS device.

Third review
------------

Each row was found by reading the plan beside the landed ``cml_buf`` work and
its run times, with small schematic decks on the kit's models. The run named
in the last column is the ``signoff run`` of ``make`` on 2026-12-22 at commit
feb09a3, whose figures are in ``doc/cells.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 32 30 32

   * - Row
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - A transient bench costs about 1.4 s plus 0.27 s an HBT, each swept row
       runs its bench at 27 points, and the Makefile ran every swept bench
       twice, so the full library would need about 55 minutes of spec work
       on eight cores.
     - Swing from one operating point in each static state, transients only
       for VCE, delay, fmax, toggle rate and ripple, each bench run once in
       one ``signoff run``, the datasheet read from that run, and each CI
       stage's time printed.
     - ``make`` runs ``signoff run`` once and ``make test`` simulates nothing
       again. The swept ``cml_buf`` bench holds two operating points and no
       search. The spec stage took 26 s in ``.ci/run`` on a clean clone at
       commit e69fc9f, against 54 s in ``signoff run`` at commit 29c09e2,
       with the standard-load delay and its ring added. ``lutrim stages`` prints each
       stage's time. The VCE bench is still one deck, now for the three
       ``cml_buf`` and the three ``cml_and2`` versions (pending row
       ``lutrim:bench:soa_split``).
   * - R3-2
     - A two-level resistor-tail tree holds the swing window by 1 to 3.5 %,
       so a few mV of supply drop at ss, -40 C, 2.375 V take it under
       200 mV.
     - Each two-level cell centred on its own swept range, Nx of 2 or more
       in lower pairs and followers, and a budget of 5 mV of VCC minus VEE for
       the supply network.
     - The budget is stated in ``doc/template.rst``. Each ``cml_and2``
       version is centred on its own range (geometric mean of its least and
       greatest swing 281.5 to 282.7 mV, ``doc/cells.rst``) with Nx 2 and 4
       in m and h, and ``cml_latch`` and ``cml_div2`` use the same trees. The
       drop row comes with the rail study (pending row ``lutrim:study:rail``).
   * - R3-3
     - A two-level resistor tail carries 1.49 times its tt current at fh,
       so m and h trees pass 1 mA an emitter, and with a compensated tail the
       largest current sits at -40 C, 2.625 V, which the corners alone never
       visit.
     - Nx from the largest current over the sweep, and the emitter check
       taken over every swept point.
     - Rows ``cml_buf_X_emitter`` and ``cml_and2_X_emitter`` (at most 1 mA
       at all 27 points, every input state) and ``lutrim table``, which fails
       above 1 mA and names the point: 0.990 mA in ``cml_buf_m`` at fh,
       125 C, 2.625 V, and at most 0.663 mA in ``cml_and2_h`` at fh, -40 C,
       2.625 V, where the compensated tail carries most. The sizing loop's
       rule is pending (``lutrim:sizing:loop``).
   * - R3-4
     - Two followers with collectors on VCC put 1.92 V across the second,
       and an MC pair switched at CMOS level puts 2.17 V across its off
       device.
     - Every path from VCC to a CMOS-level node split across at least two
       devices, each under 1.6 V at every sweep point.
     - Pending with ``cml2cmos`` and ``cml_div23``
       (``lutrim:cells:cml2cmos``, ``lutrim:cells:cml_div23_*``).
   * - R3-5
     - ``cml_core`` would run while ``cml_central`` was only open, so core
       cells would be reported before any two-level central cell existed.
     - ``cml_core`` runs only after ``cml_central`` and ``tspc`` end SIGNOFF
       PASS, and ``demo`` only after ``cml_core``. A configuration not run is
       printed with its reason.
     - The Makefile's ``order`` target, which prints each configuration's
       last line or the reason it was not run, and the pending rows
       ``lutrim:config:tspc``, ``lutrim:config:cml_core`` and
       ``lutrim:config:demo``.
   * - R3-6
     - The ripple row measures resistor-tail dividers, so active tails, the
       first lever, never reach the figure, and a supply filter within the
       R3-2 budget would need about 11 pF of cmim.
     - Measure the resistor-tail chain first, then move to the active-tail
       dividers, with decoupling as the last lever.
     - The resistor-tail chain was measured first and misses. Probes on the
       extracted cells found ideal tails in its dividers worth almost nothing
       there, because the excess comes from the wiring that the followers and
       outputs charge at each edge (``doc/cells.rst``, Supply ripple). The row
       stands in ``signoff/pending``.
   * - R3-7
     - A plain rppd tail moves about 170 ppm/K while VCC - 2 VBE moves about
       3600 ppm/K, so temperature alone spends most of the swing window
       (ratio 1.91 over the sweep).
     - The two-level tail is rppd in series with rsil, about 35 % and 65 %,
       which narrows the ratio to 1.56.
     - Built in ``cml_and2``: an rppd and 5 or 10 rsil segments in series,
       spanning 1.51 to 1.53 over the sweep in the run of 2026-12-23 on the
       tree of commit 22cc1dd. ``cml_latch`` and ``cml_div2`` have the same tail. The
       one-level ``cml_buf`` keeps one material for loads and tail, and spans
       1.27 in the run above.
   * - R3-8
     - A 1.44 um Metal4 strap carries 2.88 mA, but two-level h cells draw up
       to 6 mA at fh.
     - Strap width set from each cell's largest current over the sweep at
       the specification's density, with via stacks sized the same way.
     - The strap rule in ``doc/template.rst`` with the largest swept tail
       current of each ``cml_buf`` and ``cml_and2`` version: at most
       2.650 mA (``cml_and2_h``), 92 % of one strap. ``cml_latch_h`` has the
       same tree and one strap of each supply, and ``cml_div2`` one VCC and one
       VEE strap over each of its three slices. The current-density row
       is pending with the rail study (``lutrim:study:rail``).

Fourth review
-------------

The fourth review (R4 rows) ran a clean clone of the landed TSPC work with an
empty HOME, reran the counter flow in two copies, simulated the extracted
counter at fixed input frequencies and tried a scratch signoff configuration.
The runs named in the last column are described in the counter part of
``doc/cells.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 32 30 32

   * - Row
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - The counter bench's three 'tool:' rows said that signoff could not take
       its figures, but a scratch configuration that listed the routed
       counter as a block cell passed drc, lvs (830 devices, 10 ports) and
       pex (734 fF) and took the figure of a bench that read
       ``$SIGNOFF_NETLIST``.
     - ``tspc_counter`` is a block cell of ``signoff/tspc.toml`` with a
       schematic that ``make counter`` writes with OpenROAD ``write_cdl``,
       LEF and Verilog in ``build/counter`` outside the rebuilt globs, and its
       bench standing in for logic. ``lutrim counter extract`` and the three
       rows are gone.
     - signoff's drc, lvs and pex items of ``tspc_counter`` and the counter
       rows of its spec check, in the ``signoff run signoff/tspc.toml`` at
       commit 3964a5b and in the CI run of commit 68397b1.
   * - R4-2
     - The ideal prescaler moved CLK edges by 23 to 50 ps, and the settle
       criterion of the rising-frequency runs judged a right division by 33
       wrong, so the bench reported 1818 MHz where the counter first failed
       near 2435 MHz.
     - The prescaler's input clock is a list of events at exact times, the
       search holds fixed frequency steps changed at an input edge, and a
       period is judged only where N stood through it and the period before.
     - The bench's own check that every CLK edge lies 22.00 ps after its
       input edge within 1 ps, ``tests/counter.test``, and the same figures in the two runs of the previous row.
   * - R4-3
     - On the reload path OpenSTA was faster than ngspice by arc class, so the
       gate-level timing would have been the optimistic one.
     - ``lutrim counter paths`` measures the slowest path at the design period
       in ngspice on signoff's netlist beside OpenSTA with the SPEF, and each
       kit gate of it alone, and derates the SDF by class: kit gates by 1.126 at tt and 1.171 at ss, clock-to-Q and clock tree by 1.
     - ``runs/counter_paths.csv`` and ``runs/counter_derate.csv``, the timing
       tests in ``tests/timing.test``, and ``lutrim hand``, which compares the
       highest clock of the bench with the derated static timing within 15 %
       (2875 MHz against 2717 MHz at tt in the first run of row R4-1).
   * - R4-4
     - Icarus applies no SDF timing check, and without ``-gspecify`` it skips
       ``$sdf_annotate`` with only a warning, so a zero-delay run passed all 30
       N.
     - ``lutrim counter timing`` compiles with ``-gspecify``, fails on any SDF
       message, clocks the counter at the design period less the largest
       setup, and needs a run at 0.85 of the derated static minimum period to
       divide wrongly.
     - ``make counter`` in every CI run (no wrong N at 400.0 and 665.3 ps, every N wrong at 312.8 and 514.0 ps) and ``tests/timing.test``.
   * - R4-5
     - The counter was never started at full rate while VDD rose, though the
       demonstrator does so.
     - One run a corner ramps VDD over 1 ns with the input already at the
       design frequency, N at 4, then 5, 4, 5, 4, then the worst N of the
       full-range run.
     - The row ``tspc_counter_powerup`` at tt and ss (no wrong N at either corner in both runs of row R4-1).
   * - R4-6
     - CI took 1018 s and 113 CPU-minutes on 8 cores, 90 of them in the
       counter bench's 16 sessions and 13 in the kit flip-flop's
       characterisation.
     - Two counter sessions a corner, the full-range run as ``make
       counter-range``, the kit comparison as ``make kit`` with a committed
       report that ``lutrim kitcheck`` holds within 1 % or 0.5 ps, and
       ``lutrim budget`` in ``.ci/run``, which fails over 60 CPU-minutes, or
       over 15 minutes on 8 cores.
     - The wall and CPU times that CI prints for each stage and for the whole
       ``make test``: 624 s and 33.1 CPU-minutes in the CI run of commit
       68397b1, of which the counter's ngspice sessions took 18.0
       CPU-minutes. The stage budgets that are still missed stand in
       ``signoff/pending`` (``lutrim:ci:tspc_liberty_time``,
       ``lutrim:ci:routed_counter_time``). The first left the list with the CI
       run of commit 20dea65, in which ``lutrim char all`` took 93 s in five
       sessions a corner.

Fifth review
------------

The fifth review (R5 rows) read the plan for the core cells and the TSPC
toggle cell. R5-1 to R5-3 come with the core configuration and stand in
``signoff/pending`` with it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 30 32

   * - Row
     - Failing case
     - Fix
     - Covered by
   * - R5-4
     - Without a clock buffer, the toggle rate of ``tspc_div2_1`` depends on
       the clock edge: a schematic at ss divided by two at 3.6 GHz with a 60 ps
       clock ramp and by three with an 80 ps ramp.
     - The toggle bench takes CLK through the kit's ``sg13g2_inv_1``, and the
       Liberty states a ``max_transition`` on CLK at the last clock slew of its
       grid at which the cell still toggles once on every rising edge.
     - ``benches/tspc_toggle.sp`` and signoff's liberty and arcs items of
       ``tspc_div2_1`` in the CI run of commit d3355dc: 5.59 GHz at tt and 3.59 GHz at ss through
       the inverter.
   * - R5-5
     - At ff, 1.32 V, 125 C ``tspc_div2_1`` divided by one from about 0.5 ns
       CLK slew, inside both Liberty files' ``max_transition``.
     - Slew check at every corner at -40, 25 and 125 C. Both libraries end at
       0.3294 ns.
     - ``tspc_div2_1_divides_slow_clock``.
   * - R5-6
     - The datasheet claimed more than holds: cml_div2 dividing any slower
       clock, a settled self-oscillation at ss, FOUT held high for codes 2 and
       3, unnamed toggles in tspc_div2_1's tables.
     - Corrected in the datasheet.
     - The runs it names.
